use crate::ir::Model;
use thresh_cells::Template;

const MAX_SITES: i64 = 8;

fn grid(t: &Template, nm: i64) -> i64 {
    assert!(nm % t.grid == 0, "{} nm is off the grid", nm);
    nm / t.grid
}

/// The tap cell's width: an nSD tie inside the cell's active edges and a pSD tie inside its
/// pSD, which keeps half of pSD.b from each side, each with one contact column and its Metal1.
pub fn tap(t: &Template, cell: &str) -> Model {
    let g = |nm: i64| grid(t, nm);
    let mut m = Model::new(cell);
    let site = g(t.site.width);
    let xmax = MAX_SITES * site;
    let width = m.int("width_sites", 1, MAX_SITES);
    let (act_b, cnt_a, cnt_c) = (g(t.rule("Act.b")), g(t.rule("Cnt.a")), g(t.rule("Cnt.c")));
    let (endcap, m1_b) = (g(t.rule("M1.c1")), g(t.rule("M1.b")));
    let (clear, psd_c1) = (g(t.tap.psd_clear), g(t.rule("pSD.c1")));

    for tie in ["ntap", "ptap"] {
        let lo = m.int(&format!("{}_act_lo", tie), 0, xmax);
        let hi = m.int(&format!("{}_act_hi", tie), 0, xmax);
        let cont = m.int(&format!("{}_cont_x", tie), 0, xmax);

        // ACTIVE EDGES
        if tie == "ntap" {
            m.at_least("Act.b", &[], &[(lo, 1)], act_b / 2);
            m.at_most("Act.b", &[], &[(hi, 1), (width, -site)], -(act_b - act_b / 2));
        } else {
            let psd_lo = m.int("psd_lo", 0, xmax);
            let psd_hi = m.int("psd_hi", 0, xmax);
            m.linear("pSD.b", &[], &[(psd_lo, 1)], clear, clear);
            m.linear("pSD.b", &[], &[(psd_hi, 1), (width, -site)], -clear, -clear);
            m.at_least("pSD.a", &[], &[(psd_hi, 1), (psd_lo, -1)], g(t.rule("pSD.a")));
            m.at_least("pSD.c1", &[], &[(lo, 1), (psd_lo, -1)], psd_c1);
            m.at_least("pSD.c1", &[], &[(psd_hi, 1), (hi, -1)], psd_c1);
        }

        // CONTACT AND ITS METAL1
        m.at_least("Cnt.c", &[], &[(cont, 1), (lo, -1)], cnt_c);
        m.at_least("Cnt.c", &[], &[(hi, 1), (cont, -1)], cnt_a + cnt_c);
        m.at_least("M1.b", &[], &[(cont, 1)], m1_b / 2 + endcap);
        m.at_most("M1.b", &[], &[(cont, 1), (width, -site)], -(m1_b / 2) - endcap - cnt_a);
    }
    m.objective = vec![(width, 1)];
    m
}

/// The fill cell's width: its NWell, which runs past each side, and its full-width pSD.
pub fn fill(t: &Template, cell: &str) -> Model {
    let g = |nm: i64| grid(t, nm);
    let mut m = Model::new(cell);
    let site = g(t.site.width);
    let width = m.int("width_sites", 1, MAX_SITES);
    m.at_least("NW.a", &[], &[(width, site)], g(t.rule("NW.a")) - 2 * g(t.wells.nwell_side));
    m.at_least("pSD.a", &[], &[(width, site)], g(t.rule("pSD.a")));
    m.objective = vec![(width, 1)];
    m
}
