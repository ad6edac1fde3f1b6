
use crate::place::*;
use crate::*;
use std::path::Path;
use thresh_cells::network::{Network, Row};
use thresh_cells::{Library, Template};

fn model(set: &str, inputs: &str) -> Model {
    let (template, network) = gate(set, inputs);
    build(&template, &network).unwrap()
}

fn gate(set: &str, inputs: &str) -> (Template, Network) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let template = Template::load(&root.join("template.toml")).unwrap();
    let text = format!(
        "kit = \"ihp-sg13g2\"\nnmos = \"sg13_lv_nmos\"\npmos = \"sg13_lv_pmos\"\nlength = 130\n\
         [[cell]]\nname = \"G\"\nkind = \"logic\"\ninputs = [{}]\noutput = \"Y\"\nset = \"{}\"\n\
         inverted = true\nnmos_width = 740\npmos_width = 1120\n",
        inputs, set
    );
    let library = Library::parse(&text).unwrap();
    (template, Network::build(&library, &library.cells[0]).unwrap())
}

#[test]
fn every_rule_is_a_named_group() {
    let groups = model("A & B", "\"A\", \"B\"").groups();
    for rule in [
        "Gat.b", "Gat.d", "Cnt.b", "Cnt.c", "Cnt.e", "Cnt.f", "Act.b", "pSD.c", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c",
        "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "struct.gate_separation", "symmetry", "tree", "useful", "cut",
        "pin_access", "M1.b.column", "M1.b.pad",
    ] {
        assert!(groups.iter().any(|g| g == rule), "no group {}", rule);
    }
}

#[test]
fn placement_drops_only_the_routing_groups() {
    let full = model("A & B", "\"A\", \"B\"");
    let place = placement(&full);
    assert_eq!(place.vars.len(), full.vars.len());
    let kept: Vec<String> = full.groups().into_iter().filter(|g| !ROUTING_GROUPS.contains(&g.as_str())).collect();
    assert_eq!(place.groups(), kept);
    assert!(place.groups().iter().any(|g| g == "Gat.b") && !place.groups().iter().any(|g| g == "M1.b"));
}

#[test]
fn writers_name_each_group() {
    let m = model("A", "\"A\"");
    let (smt, pb) = (m.to_smt2(), m.to_pbtxt());
    assert_eq!(smt.matches("(minimize ").count(), 1);
    assert_eq!(pb.matches("objective {").count(), 1);
    for group in m.groups() {
        assert!(smt.contains(&format!(":named {}.1)", group)), "{} missing in SMT-LIB2", group);
        assert!(pb.contains(&format!("name: \"{}\"", group)), "{} missing in CP-SAT", group);
    }
}

fn inverter(nmos_width: i64) -> (Template, Network) {
    sized_inverter(nmos_width, 1120)
}

fn sized_inverter(nmos_width: i64, pmos_width: i64) -> (Template, Network) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let template = Template::load(&root.join("template.toml")).unwrap();
    let text = format!(
        "kit = \"ihp-sg13g2\"\nnmos = \"n\"\npmos = \"p\"\nlength = 130\n[[cell]]\nname = \"W\"\nkind = \"logic\"\n\
         inputs = [\"A\"]\noutput = \"Y\"\nset = \"A\"\ninverted = true\nnmos_width = {}\npmos_width = {}\n",
        nmos_width, pmos_width
    );
    let library = Library::parse(&text).unwrap();
    let network = Network::build(&library, &library.cells[0]).unwrap();
    (template, network)
}

#[test]
fn a_device_at_its_window_stays_whole() {
    let (template, network) = inverter(770);
    let folded = fold(&template, &network).unwrap();
    assert_eq!(folded.devices, network.devices);
}

#[test]
fn a_device_just_over_its_window_takes_two_fingers() {
    let (template, network) = inverter(780);
    let folded = fold(&template, &network).unwrap();
    let fingers: Vec<_> = folded.devices.iter().filter(|d| d.row == Row::N).collect();
    assert_eq!(fingers.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["MN0f0", "MN0f1"]);
    for finger in &fingers {
        assert_eq!((finger.width, finger.gate.as_str(), &finger.terminals), (390, "A", &network.devices[0].terminals));
    }
    let model = build(&template, &network).unwrap();
    assert!(model.var("flip_MN0f1").is_some() && model.var("flip_MN0").is_none());
}

#[test]
fn fingers_are_twin_lines_kept_in_order() {
    let (template, network) = sized_inverter(2960, 4480);
    let folded = fold(&template, &network).unwrap();
    for (row, width) in [(Row::N, 740), (Row::P, 1120)] {
        let fingers: Vec<_> = folded.devices.iter().filter(|d| d.row == row).collect();
        assert_eq!(fingers.len(), 4);
        assert!(fingers.iter().all(|d| d.width == width));
    }
    let builder = Builder::new(&template, &folded);
    assert_eq!(builder.lines.len(), 4);
    assert!(builder.interchangeable(0, 3) && builder.interchangeable(1, 2));
    let model = build(&template, &network).unwrap();
    let ordered = model
        .constraints
        .iter()
        .filter(|c| c.group == "symmetry")
        .filter(|c| matches!(&c.body, crate::ir::Body::Or(lits) if lits.len() == 1 && !lits[0].negated))
        .count();
    assert_eq!(ordered, 6, "every pair of the four fingers in index order");
}

#[test]
fn a_width_that_splits_unevenly_takes_more_fingers() {
    let (template, network) = sized_inverter(1550, 2900);
    let folded = fold(&template, &network).unwrap();
    let widths = |row: Row| folded.devices.iter().filter(|d| d.row == row).map(|d| d.width).collect::<Vec<_>>();
    assert_eq!(widths(Row::N), [310; 5]);
    assert_eq!(widths(Row::P), [725; 4]);
}

#[test]
fn fingers_too_narrow_for_a_contact_are_refused() {
    let (template, network) = inverter(775);
    let error = build(&template, &network).unwrap_err();
    assert!(error.contains("MN0 is 775 nm wide and takes 5 fingers") && error.contains("no room for a contact"), "{}", error);
}

#[test]
fn columns_of_a_net_take_the_narrowest_device() {
    let (template, mut network) = inverter(740);
    let mut narrow = network.devices[0].clone();
    narrow.name = "MN9".into();
    narrow.width = 400;
    network.devices.push(narrow);
    assert_eq!(column_width(&network, Row::N, "VSS"), 400);
    assert_eq!(column_width(&network, Row::P, "VDD"), 1120);
    assert!(build(&template, &network).is_ok());
}

#[test]
fn devices_of_two_widths_share_no_uncontacted_diffusion() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let template = Template::load(&root.join("template.toml")).unwrap();
    let text = "kit = \"ihp-sg13g2\"\nnmos = \"n\"\npmos = \"p\"\nlength = 130\n[[cell]]\nname = \"N2\"\nkind = \"logic\"\n\
                inputs = [\"A\", \"B\"]\noutput = \"Y\"\nset = \"A & B\"\ninverted = true\nnmos_width = 740\npmos_width = 1120\n";
    let library = Library::parse(text).unwrap();
    let mut network = Network::build(&library, &library.cells[0]).unwrap();
    let stack: Vec<usize> = (0..network.devices.len()).filter(|&i| network.devices[i].row == Row::N).collect();
    assert!(network.contact_free(&network.devices[stack[0]].terminals[1]));
    network.devices[stack[1]].width = 500;
    let model = build(&template, &network).unwrap();
    let mut forbidden: Vec<String> = model
        .constraints
        .iter()
        .filter(|c| c.group == "Gat.d")
        .filter_map(|c| match &c.body {
            crate::ir::Body::Or(lits) if lits.len() == 1 && lits[0].negated => Some(model.name(lits[0].var).to_string()),
            _ => None,
        })
        .collect();
    forbidden.sort();
    forbidden.dedup();
    assert_eq!(forbidden, ["shn_N_0"], "one gap between the two lines");
}

#[test]
fn a_model_of_some_sites_has_their_metal2_tracks_only() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let template = Template::load(&root.join("template.toml")).unwrap();
    let (_, network) = inverter(740);
    let model = build_at(&template, &network, Some(4)).unwrap();
    assert!(model.var("m2v_Y_3").is_some() && model.var("m2v_Y_4").is_none());
    assert_eq!(model.vars[model.var("width_sites").unwrap().0].hi, 4);
    assert!(build_at(&template, &network, Some(0)).is_err());
}

#[test]
fn metal2_rows_keep_the_rail_margin() {
    let (_, network) = inverter(740);
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let template = Template::load(&root.join("template.toml")).unwrap();
    let model = build(&template, &network).unwrap();
    let rows: Vec<i64> = (1..=7).filter(|k| model.var(&format!("m2r_Y_{}", k)).is_some()).collect();
    assert_eq!(rows, [2, 3, 4, 5, 6]);
    assert!(model.var("v1v_Y_1_0").is_none() && model.var("v1v_Y_2_0").is_some());
}

#[test]
fn the_master_is_the_placement_model_with_the_estimate() {
    let (template, network) = gate("A & B", "\"A\", \"B\"");
    let master = master(&template, &network).unwrap();
    let place = placement(&build(&template, &network).unwrap());
    let mut groups = place.groups();
    groups.push("estimate".to_string());
    groups.sort();
    assert_eq!(master.groups(), groups);
    let kept: Vec<_> = master.constraints.iter().filter(|c| c.group != "estimate").map(|c| format!("{:?}", c)).collect();
    let placed: Vec<_> = place.constraints.iter().map(|c| format!("{:?}", c)).collect();
    assert_eq!(kept, placed);

    // NAND2: lines A and B, signal nets A and B on one line each, Y on both, and the inner node n1 on both
    // NMOS; so Y and n1 can cross the one gap, and the peak outweighs the widest spans (2 nets x 1 gap).
    let peak = master.var("estimate_peak").unwrap();
    assert_eq!(master.objective.iter().find(|(v, _)| *v == peak).unwrap().1, 2 * 1 + 1);
    assert!(master.var("span_lo_Y").is_some() && master.var("span_lo_A").is_none());
    assert!(master.var("width_sites").is_some() && !master.objective.iter().any(|(v, _)| master.name(*v) == "width_sites"));
}
