use std::path::{Path, PathBuf};
use std::process::ExitCode;
use thresh_cells::{Expr, Kind, Library, Network, Template};
use thresh_model::Solution;

const USAGE: &str = "usage: thresh COMMAND [options] [CELL ...]

commands:
  check                     read template.toml and cells/library.toml
  model [--fix VAR=N]... [--drop GROUP]... [--sites N]
                            write build/model/CELL.smt2 and CELL.pbtxt, the
                            placement model CELL.place.smt2 and CELL.place.pbtxt,
                            and the master of the search by placement
                            CELL.master.smt2 and CELL.master.pbtxt, for every
                            cell; with --sites, the full model at most
                            N sites wide as CELL.N.smt2 and CELL.N.pbtxt only
  draw                      write build/gds/CELL.gds and build/lef/CELL.lef
  site                      write the site LEF, OpenROAD tracks and tap step
  widths [--pending FILE]   compare the widths that z3 and CP-SAT proved and count
                            the core cells on which they agree; below 10 needs the
                            row plan:model:widths in FILE (signoff/pending), and a
                            width left unproven the row plan:model:unproven:CELL
  netlist                   print the transistor networks as SPICE
  function                  print each logic cell's function as JSON

options:
  --template FILE   (template.toml)
  --library FILE    (cells/library.toml)
  --out DIR         (build)";

struct Args {
    command: String,
    template: PathBuf,
    library: PathBuf,
    out: PathBuf,
    pending: PathBuf,
    fixes: Vec<(String, i64)>,
    drops: Vec<String>,
    sites: Option<i64>,
    cells: Vec<String>,
}

fn parse_args() -> Result<Args, String> {
    let mut argv = std::env::args().skip(1);
    let command = argv.next().ok_or(USAGE)?;
    let mut args = Args {
        command,
        template: "template.toml".into(),
        library: "cells/library.toml".into(),
        out: "build".into(),
        pending: "signoff/pending".into(),
        fixes: Vec::new(),
        drops: Vec::new(),
        sites: None,
        cells: Vec::new(),
    };
    while let Some(arg) = argv.next() {
        let mut value = |flag: &str| argv.next().ok_or_else(|| format!("{} needs a value", flag));
        match arg.as_str() {
            "--template" => args.template = value("--template")?.into(),
            "--library" => args.library = value("--library")?.into(),
            "--out" => args.out = value("--out")?.into(),
            "--pending" => args.pending = value("--pending")?.into(),
            "--fix" => {
                let text = value("--fix")?;
                let (name, number) = text.split_once('=').ok_or_else(|| format!("--fix {}: expected VAR=N", text))?;
                let number = number.parse().map_err(|_| format!("--fix {}: {} is not an integer", text, number))?;
                args.fixes.push((name.to_string(), number));
            }
            "--drop" => args.drops.push(value("--drop")?),
            "--sites" => {
                let text = value("--sites")?;
                args.sites = Some(text.parse().map_err(|_| format!("--sites {}: not an integer", text))?);
            }
            "-h" | "--help" => return Err(USAGE.into()),
            flag if flag.starts_with('-') => return Err(format!("unknown option {}\n{}", flag, USAGE)),
            cell => args.cells.push(cell.to_string()),
        }
    }
    Ok(args)
}

fn cells_of<'a>(library: &'a Library, args: &Args, kinds: &[Kind]) -> Result<Vec<&'a thresh_cells::CellDesc>, String> {
    if args.cells.is_empty() {
        return Ok(library.cells.iter().filter(|c| kinds.contains(&c.kind)).collect());
    }
    args.cells.iter().map(|name| library.cell(name)).collect()
}

fn create(dir: &Path) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

fn run(args: Args) -> Result<(), String> {
    let template = Template::load(&args.template)?;
    let library = Library::load(&args.library)?;
    library.check_grid(template.grid).map_err(|e| format!("{}: {}", args.library.display(), e))?;
    match args.command.as_str() {
        "check" => {
            println!("{}: {} cells, site {} {} x {} nm", args.library.display(), library.cells.len(), template.site.name, template.site.width, template.site.height);
        }
        "model" => {
            let dir = args.out.join("model");
            create(&dir)?;
            for desc in cells_of(&library, &args, &[Kind::Logic, Kind::Tap, Kind::Fill])? {
                let mut model = match desc.kind {
                    Kind::Logic => thresh_model::build_at(&template, &Network::build(&library, desc)?, args.sites)?,
                    Kind::Tap => thresh_model::tap(&template, &desc.name),
                    Kind::Fill => thresh_model::fill(&template, &desc.name),
                };
                for group in &args.drops {
                    if model.drop_group(group) == 0 {
                        return Err(format!("{}: the model has no group '{}'", desc.name, group));
                    }
                }
                for (name, value) in &args.fixes {
                    model.fix(name, *value)?;
                }
                println!("{}: {} variables, {} constraints in {} groups", desc.name, model.vars.len(), model.constraints.len(), model.groups().len());
                if let Some(sites) = args.sites {
                    write(&dir.join(format!("{}.{}.smt2", desc.name, sites)), &model.to_smt2())?;
                    write(&dir.join(format!("{}.{}.pbtxt", desc.name, sites)), &model.to_pbtxt())?;
                    continue;
                }
                write(&dir.join(format!("{}.smt2", desc.name)), &model.to_smt2())?;
                write(&dir.join(format!("{}.pbtxt", desc.name)), &model.to_pbtxt())?;
                let place = thresh_model::placement(&model);
                write(&dir.join(format!("{}.place.smt2", desc.name)), &place.to_smt2())?;
                write(&dir.join(format!("{}.place.pbtxt", desc.name)), &place.to_pbtxt())?;
                // TAP and FILL1 have no lines to place, so their master is the placement model.
                let mut master = match desc.kind {
                    Kind::Logic => thresh_model::master(&template, &Network::build(&library, desc)?)?,
                    _ => place,
                };
                for group in &args.drops {
                    master.drop_group(group);
                }
                write(&dir.join(format!("{}.master.smt2", desc.name)), &master.to_smt2())?;
                write(&dir.join(format!("{}.master.pbtxt", desc.name)), &master.to_pbtxt())?;
            }
        }
        "draw" => {
            let (gds, lef) = (args.out.join("gds"), args.out.join("lef"));
            create(&gds)?;
            create(&lef)?;
            for desc in cells_of(&library, &args, &[Kind::Logic, Kind::Tap, Kind::Fill])? {
                let layout = match desc.kind {
                    Kind::Logic => {
                        let network = Network::build(&library, desc)?;
                        let solution = Solution::load(&args.out.join("solve").join(format!("{}.cpsat.json", desc.name)))?;
                        thresh_layout::draw_logic(&template, &network, &solution)?
                    }
                    Kind::Tap => {
                        if desc.sites.is_some_and(|s| s != template.tap.sites) {
                            return Err(format!("{}: sites differs from tap.sites in the template", desc.name));
                        }
                        let solved = solved_width(&args.out, &desc.name)?;
                        if solved != template.tap.sites {
                            return Err(format!("{}: the model proves {} sites, tap.sites in the template is {}", desc.name, solved, template.tap.sites));
                        }
                        thresh_layout::draw_tap(&template, &desc.name)?
                    }
                    Kind::Fill => {
                        let sites = desc.sites.unwrap_or(1);
                        let solved = solved_width(&args.out, &desc.name)?;
                        if sites < solved {
                            return Err(format!("{}: {} sites, narrower than the {} that the model proves", desc.name, sites, solved));
                        }
                        thresh_layout::draw_fill(&template, &desc.name, sites)
                    }
                };
                thresh_layout::write_gds(&layout, &gds.join(format!("{}.gds", desc.name)))?;
                thresh_layout::write_lef(&layout, &lef.join(format!("{}.lef", desc.name)))?;
                println!("{}: {} sites, {} x {} nm", desc.name, layout.width / template.site.width, layout.width, layout.height);
            }
        }
        "site" => {
            let (lef, flow) = (args.out.join("lef"), args.out.join("flow"));
            create(&lef)?;
            create(&flow)?;
            write(&lef.join(format!("{}.lef", template.site.name)), &thresh_layout::site_lef(&template)?)?;
            write(&flow.join("make_tracks.tcl"), &thresh_layout::tracks_tcl(&template))?;
            let taps: Vec<&str> = library.cells.iter().filter(|c| c.kind == Kind::Tap).map(|c| c.name.as_str()).collect();
            let [tap] = taps[..] else {
                return Err(format!("{}: the flow needs exactly one tap cell, not {}", args.library.display(), taps.len()));
            };
            write(&flow.join("tapcell.tcl"), &thresh_layout::tapcell_tcl(&template, tap))?;
        }
        "widths" => {
            const AGREEING: usize = 10; // core cells on which z3 and CP-SAT must agree
            if !args.cells.is_empty() {
                return Err("widths counts the whole library and takes no cells".into());
            }
            let core = library.core().map_err(|e| format!("{}: {}", args.library.display(), e))?;
            let dir = args.out.join("solve");
            let pending = args.pending.display();
            let widths_open = open_rows(&args.pending, "plan:model:")?.iter().any(|row| row == "widths");
            // A z3 limit fails the build, so no cell may stand open for z3.
            if let Some(row) = open_rows(&args.pending, "plan:model:z3:")?.first() {
                return Err(format!("{}: the row plan:model:z3:{} stands, but a z3 limit fails the build", pending, row));
            }
            // A width that rests on the other solver's solution needs its row, and a row needs such a width.
            let unsearched = open_rows(&args.pending, "plan:model:z3_search:")?;
            // Widths that make starts left unproven need a row that names each of them, and a row needs them.
            let unproven_rows = row_reasons(&args.pending, "plan:model:unproven:")?;

            // EVERY CELL OF THE LIBRARY
            let mut misses = std::collections::BTreeMap::new();
            println!("{:<12} {:>5} {:>4} {:<28} {:>5} {:<28}", "cell", "bound", "z3", "proven by", "cpsat", "proven by");
            for desc in &library.cells {
                let name = &desc.name;
                let z3_path = dir.join(format!("{}.z3.json", name));
                let cpsat_path = dir.join(format!("{}.cpsat.json", name));
                let z3 = if z3_path.exists() { Some(Proof::load(&z3_path)?) } else { None };
                let cpsat = if cpsat_path.exists() { Some(Proof::load_pinned(&cpsat_path)?) } else { None };
                if cpsat.as_ref().is_some_and(|p| p.witness) {
                    return Err(format!("{}: CP-SAT's width rests on another solver's solution", cpsat_path.display()));
                }
                let checked = z3.as_ref().is_some_and(|p| p.witness);
                match (checked, unsearched.contains(name)) {
                    (true, false) => {
                        return Err(format!("{}: z3 checked CP-SAT's solution instead of routing by its own search, and {} has no row plan:model:z3_search:{}", z3_path.display(), pending, name))
                    }
                    (false, true) => {
                        return Err(format!("{}: the row plan:model:z3_search:{} stands, but z3 routed {} by its own search", pending, name, name))
                    }
                    _ => {}
                }

                let mut unproven: Vec<i64> = z3.iter().chain(cpsat.iter()).flat_map(|p| p.unproven.iter().copied()).collect();
                unproven.sort();
                unproven.dedup();
                match (unproven.is_empty(), unproven_rows.iter().find(|(cell, _)| cell == name)) {
                    (false, None) => {
                        return Err(format!("{}: unproven at {:?} sites, and {} has no row plan:model:unproven:{}", name, unproven, pending, name))
                    }
                    (true, Some(_)) => {
                        return Err(format!("{}: the row plan:model:unproven:{} stands, but no width of {} is unproven", pending, name, name))
                    }
                    (false, Some((_, reason))) => {
                        let named = widths_named(reason);
                        if let Some(width) = unproven.iter().find(|w| !named.contains(w)) {
                            return Err(format!("{}: the row plan:model:unproven:{} does not name {} sites", pending, name, width));
                        }
                    }
                    (true, None) => {}
                }

                let miss = match (&z3, &cpsat) {
                    (Some(z3), Some(cpsat)) => {
                        if z3.bound != cpsat.bound {
                            return Err(format!("{}: placement bounds differ, z3 {} and cpsat {} sites", name, z3.bound, cpsat.bound));
                        }
                        if z3.width != cpsat.width {
                            Some(format!("two widths, z3 {} and cpsat {} sites", z3.width, cpsat.width))
                        } else if !unproven.is_empty() {
                            let list: Vec<String> = unproven.iter().map(|w| w.to_string()).collect();
                            Some(format!("unproven at {} sites", list.join(", ")))
                        } else {
                            None
                        }
                    }
                    _ => {
                        let missing: Vec<&str> = [("z3", &z3_path), ("cpsat", &cpsat_path)]
                            .into_iter()
                            .filter(|(_, path)| !path.exists())
                            .map(|(solver, _)| solver)
                            .collect();
                        Some(format!("no model (no {} report)", missing.join(" or ")))
                    }
                };

                let bound = z3.as_ref().or(cpsat.as_ref()).map_or("-".to_string(), |p| p.bound.to_string());
                let column = |proof: &Option<Proof>, other: String| match proof {
                    Some(p) => (p.width.to_string(), p.proof.clone()),
                    None => ("-".to_string(), other),
                };
                let (z3_width, z3_proof) = column(&z3, "no report".to_string());
                let (cpsat_width, cpsat_proof) = column(&cpsat, "no report".to_string());
                println!("{:<12} {:>5} {:>4} {:<28} {:>5} {:<28}", name, bound, z3_width, z3_proof, cpsat_width, cpsat_proof);

                if !core.contains(name) {
                    if let (Some(z3), Some(cpsat)) = (&z3, &cpsat) {
                        if z3.width != cpsat.width {
                            return Err(format!("{}: z3 {} and cpsat {} sites, and a cell outside the core must not disagree", name, z3.width, cpsat.width));
                        }
                    }
                }
                misses.insert(name.clone(), miss);
            }

            // COUNT OVER THE CORE CELLS
            // The row stands for cells not built yet or without a model; a cell with two widths counts
            // against the misses allowed whether or not it stands.
            let mut agreeing = 0;
            let mut faults = 0;
            for name in core {
                match misses.get(name) {
                    None => println!("miss: {} not built yet", name),
                    Some(Some(reason)) => {
                        println!("miss: {} {}", name, reason);
                        if reason.starts_with("two widths") {
                            faults += 1;
                        }
                    }
                    Some(None) => agreeing += 1,
                }
            }
            for desc in library.cells.iter().filter(|c| !core.contains(&c.name)) {
                if let Some(Some(reason)) = misses.get(&desc.name) {
                    println!("not core: {} {}", desc.name, reason);
                }
            }
            println!("{} of {} core cells agree", agreeing, core.len());
            if faults > core.len().saturating_sub(AGREEING) {
                return Err(format!("{} core cells have two widths, at most {} may", faults, core.len().saturating_sub(AGREEING)));
            }
            if agreeing < AGREEING && !widths_open {
                return Err(format!("{} of {} core cells agree, at least {} must, and {} has no row plan:model:widths", agreeing, core.len(), AGREEING, pending));
            }
            if agreeing >= AGREEING && widths_open {
                return Err(format!("{} of {} core cells agree, so the row plan:model:widths in {} must go", agreeing, core.len(), pending));
            }
            if widths_open {
                println!("fewer than {} agree, open in {} as plan:model:widths", AGREEING, pending);
            }
        }
        "netlist" => {
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                print!("{}", Network::build(&library, desc)?.spice());
            }
        }
        "function" => {
            let mut cells = Vec::new();
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                let set = Expr::parse(desc.set.as_deref().unwrap_or(""), &desc.inputs)?;
                let pins: Vec<String> = desc.inputs.iter().chain(desc.reset.iter()).cloned().collect();
                let level = |bits: u32, name: &str| bits >> pins.iter().position(|p| p == name).unwrap() & 1 == 1;
                let released = |bits: u32| desc.reset.as_deref().map_or(true, |r| level(bits, r));
                let vectors = 0..1u32 << pins.len();
                let set_true: Vec<u32> = vectors.clone().filter(|&bits| set.eval(&|name: &str| level(bits, name)) && released(bits)).collect();
                // NULL on every input, or the active-low reset asserted
                let reset_true: Vec<u32> = if desc.hysteresis {
                    vectors.filter(|&bits| !released(bits) || desc.inputs.iter().all(|i| !level(bits, i))).collect()
                } else {
                    vectors.filter(|bits| !set_true.contains(bits)).collect()
                };
                cells.push(serde_json::json!({
                    "name": desc.name,
                    "inputs": pins,
                    "output": desc.output,
                    "inverted": desc.inverted,
                    "hysteresis": desc.hysteresis,
                    "set": set.liberty(),
                    "set_true": set_true,
                    "reset_true": reset_true,
                    "load": desc.load,
                    "load_note": desc.load_note,
                }));
            }
            println!("{}", serde_json::to_string_pretty(&serde_json::json!({ "cells": cells })).map_err(|e| e.to_string())?);
        }
        other => return Err(format!("unknown command '{}'\n{}", other, USAGE)),
    }
    Ok(())
}

/// The least width that CP-SAT proved for a cell without routing.
fn solved_width(out: &Path, cell: &str) -> Result<i64, String> {
    Ok(Solution::load(&out.join("solve").join(format!("{}.cpsat.json", cell)))?.width_sites)
}

/// A width with its proof, as solve/solve_cell.py reports it.
struct Proof {
    width: i64,
    bound: i64,
    proof: String,
    /// The width at which the solver checked another solver's solution instead of routing by its own search.
    witness: bool,
    /// Narrower widths that make starts left undecided, listed unproven in the start.
    unproven: Vec<i64>,
}

/// The widths that a row's reason names as "N sites", "N, M sites" or "N and M sites".
fn widths_named(reason: &str) -> Vec<i64> {
    let words: Vec<&str> = reason.split_whitespace().collect();
    let mut named = Vec::new();
    for (i, word) in words.iter().enumerate() {
        if !word.trim_end_matches(|c: char| c.is_ascii_punctuation()).eq("sites") {
            continue;
        }
        for before in words[..i].iter().rev() {
            let number = before.trim_end_matches(',');
            if let Ok(width) = number.parse::<i64>() {
                named.push(width);
            } else if number != "and" {
                break;
            }
        }
    }
    named
}

/// Cells named by the open rows of the pending list that start with `prefix`.
fn open_rows(path: &Path, prefix: &str) -> Result<Vec<String>, String> {
    Ok(row_reasons(path, prefix)?.into_iter().map(|(cell, _)| cell).collect())
}

/// The cell and the reason of each open row that starts with `prefix`.
fn row_reasons(path: &Path, prefix: &str) -> Result<Vec<(String, String)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    Ok(text
        .lines()
        .filter_map(|line| {
            let line = line.trim_start();
            let key = line.split_whitespace().next()?;
            let cell = key.strip_prefix(prefix)?;
            Some((cell.to_string(), line[key.len()..].trim().to_string()))
        })
        .collect())
}

impl Proof {
    fn load(path: &Path) -> Result<Proof, String> {
        let solution = Solution::load_width(path)?;
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let bound = json.get("bound").and_then(|b| b.as_i64()).ok_or_else(|| format!("{}: no placement bound", path.display()))?;
        let proof = json.get("proof").and_then(|p| p.as_str()).ok_or_else(|| format!("{}: no proof", path.display()))?;
        let below: Vec<i64> = json
            .get("infeasible_at")
            .and_then(|p| p.as_array())
            .ok_or_else(|| format!("{}: no list of infeasible widths", path.display()))?
            .iter()
            .map(|w| w.as_i64().ok_or_else(|| format!("{}: an infeasible width is not an integer", path.display())))
            .collect::<Result<_, _>>()?;
        let unproven: Vec<i64> = match json.get("undecided_at") {
            None => Vec::new(),
            Some(list) => list
                .as_array()
                .ok_or_else(|| format!("{}: the unproven widths are not a list", path.display()))?
                .iter()
                .map(|w| w.as_i64().ok_or_else(|| format!("{}: an unproven width is not an integer", path.display())))
                .collect::<Result<_, _>>()?,
        };
        if solution.width_sites < bound {
            return Err(format!("{}: {} sites is below the placement bound of {}", path.display(), solution.width_sites, bound));
        }
        let mut decided: Vec<i64> = below.iter().chain(unproven.iter()).copied().collect();
        decided.sort();
        if decided != (bound..solution.width_sites).collect::<Vec<_>>() {
            return Err(format!(
                "{}: {} sites above the bound of {} needs each narrower width proven infeasible or listed unproven once, not {:?} and {:?}",
                path.display(),
                solution.width_sites,
                bound,
                below,
                unproven
            ));
        }
        // Each narrower width is proven by the solver's own search, so its certificate stands in the report.
        let certified: Vec<i64> = json
            .get("certificates")
            .and_then(|c| c.as_array())
            .ok_or_else(|| format!("{}: no certificates of the narrower widths", path.display()))?
            .iter()
            .map(|c| {
                let cuts = c.get("cuts").and_then(|cuts| cuts.as_array());
                match (c.get("width").and_then(|w| w.as_i64()), cuts) {
                    (Some(w), Some(_)) => Ok(w),
                    _ => Err(format!("{}: a certificate without its width or its cuts", path.display())),
                }
            })
            .collect::<Result<_, _>>()?;
        if certified != below {
            return Err(format!("{}: certificates of {:?} sites, but infeasible at {:?}", path.display(), certified, below));
        }
        let witness = json.get("witness").is_some();
        Ok(Proof { width: solution.width_sites, bound, proof: proof.to_string(), witness, unproven })
    }

    /// A CP-SAT proof, whose report must give the pinned worker count and batch size.
    fn load_pinned(path: &Path) -> Result<Proof, String> {
        let proof = Proof::load(path)?;
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        for key in ["workers", "interleave_batch_size"] {
            match json.get(key).and_then(|v| v.as_i64()) {
                Some(n) if n > 0 => {}
                _ => return Err(format!("{}: {} must be a positive integer, as the runner pins it", path.display(), key)),
            }
        }
        Ok(proof)
    }
}

fn main() -> ExitCode {
    match parse_args().and_then(run) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("thresh: {}", e);
            ExitCode::FAILURE
        }
    }
}
