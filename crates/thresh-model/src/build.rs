use crate::ir::{Lit, Model, Var};
use crate::route::ROUTING_GROUPS;
use thresh_cells::network::{Device, Network, Row};
use thresh_cells::Template;

/// A gate line: one straight poly line with at most one device in each row.
#[derive(Debug, Clone)]
pub struct Line {
    pub gate: String,
    pub n: Option<usize>,
    pub p: Option<usize>,
}

impl Line {
    pub fn device(&self, row: Row) -> Option<usize> {
        match row {
            Row::N => self.n,
            Row::P => self.p,
        }
    }
}

/// Contacts of one diffusion column, in nm: contact bottoms and the Metal1 that covers them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Column {
    pub contacts: Vec<i64>,
    pub metal_lo: i64,
    pub metal_hi: i64,
}

/// Vertical extent of a device's active area, in nm.
pub fn active_y(template: &Template, row: Row, width: i64) -> (i64, i64) {
    match row {
        Row::N => (template.nmos.bottom, template.nmos.bottom + width),
        Row::P => (template.pmos.top - width, template.pmos.top),
    }
}

/// Stacked contacts inside a device's active area that keep their Metal1 M1.b away from the rails.
pub fn column(template: &Template, row: Row, width: i64) -> Result<Column, String> {
    Ok(columns(template, row, width, false)?.remove(0))
}

/// Contact columns a terminal may take: the most contacts, centred, then one contact at the
/// bottom and one at the top, which leave a Metal1 track free above or below. A column that
/// joins its own rail needs no M1.b towards it.
pub fn columns(template: &Template, row: Row, width: i64, joins_rail: bool) -> Result<Vec<Column>, String> {
    let cont = template.rule("Cnt.a");
    let pitch = cont + template.rule("Cnt.b");
    let enclosure = template.rule("Cnt.c");
    let endcap = template.rule("M1.c1");
    let rail_clear = if joins_rail { 0 } else { template.rails.width / 2 + template.rule("M1.b") + endcap };
    let (y0, y1) = active_y(template, row, width);
    let (lo, hi) = match row {
        Row::N => ((y0 + enclosure).max(rail_clear), y1 - enclosure),
        Row::P => (y0 + enclosure, (y1 - enclosure).min(template.site.height - rail_clear)),
    };
    if hi - lo < cont {
        return Err(format!("a {:?} device {} nm wide has no room for a contact", row, width));
    }
    let count = (hi - lo - cont) / pitch + 1;
    let span = cont + (count - 1) * pitch;
    let grid = template.grid;
    let start = lo + ((hi - lo - span) / 2) / grid * grid;
    let stack = |start: i64, count: i64| Column {
        contacts: (0..count).map(|i| start + i * pitch).collect(),
        metal_lo: start - endcap,
        metal_hi: start + cont + (count - 1) * pitch + endcap,
    };
    let mut variants = vec![stack(start, count)];
    if count > 1 || hi - lo > cont {
        variants.push(stack(lo, 1));
        variants.push(stack(hi - cont, 1));
    }
    Ok(variants)
}

/// Splits every device wider than its window into the fewest equal fingers on the grid, each
/// named after the device with f0, f1, ... and keeping its gate, source and drain.
pub fn fold(template: &Template, network: &Network) -> Result<Network, String> {
    let mut folded = network.clone();
    folded.devices.clear();
    for d in &network.devices {
        let window = match d.row {
            Row::N => template.nmos.top - template.nmos.bottom,
            Row::P => template.pmos.top - template.pmos.bottom,
        };
        let least = (d.width + window - 1) / window;
        if least <= 1 {
            folded.devices.push(d.clone());
            continue;
        }
        let fingers = (least..=d.width / template.grid).find(|n| d.width % (n * template.grid) == 0).unwrap();
        if fingers > least {
            // A finger narrower than the window's least legal device fails on its contact column.
            column(template, d.row, d.width / fingers).map_err(|e| {
                format!("{}: {} is {} nm wide and takes {} fingers on the {} nm grid: {}", network.cell, d.name, d.width, fingers, template.grid, e)
            })?;
        }
        for f in 0..fingers {
            folded.devices.push(Device { name: format!("{}f{}", d.name, f), width: d.width / fingers, ..d.clone() });
        }
    }
    Ok(folded)
}

/// Width whose contact columns every column of `net` in `row` takes: the narrowest device of the
/// row on that net, so that one set of contacts fits each active that shares the column.
pub fn column_width(network: &Network, row: Row, net: &str) -> i64 {
    network
        .devices
        .iter()
        .filter(|d| d.row == row && d.terminals.iter().any(|t| t == net))
        .map(|d| d.width)
        .min()
        .unwrap_or_else(|| panic!("{}: no {:?} device on net {}", network.cell, row, net))
}

/// Pairs the devices of each gate net into straight lines through both windows.
pub fn lines(network: &Network) -> Vec<Line> {
    let mut gates: Vec<String> = Vec::new();
    for d in &network.devices {
        if !gates.contains(&d.gate) {
            gates.push(d.gate.clone());
        }
    }
    let mut lines = Vec::new();
    for gate in gates {
        let of = |row: Row| -> Vec<usize> {
            network.devices.iter().enumerate().filter(|(_, d)| d.gate == gate && d.row == row).map(|(i, _)| i).collect()
        };
        let (n, p) = (of(Row::N), of(Row::P));
        for i in 0..n.len().max(p.len()) {
            lines.push(Line { gate: gate.clone(), n: n.get(i).copied(), p: p.get(i).copied() });
        }
    }
    lines
}

pub struct Builder<'a> {
    pub t: &'a Template,
    pub network: &'a Network,
    pub m: Model,
    pub lines: Vec<Line>,
    pub max_sites: i64,
    grid: i64,
}

pub(crate) fn name(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

impl<'a> Builder<'a> {
    pub(crate) fn g(&self, nm: i64) -> i64 {
        assert!(nm % self.grid == 0, "{} nm is off the grid", nm);
        nm / self.grid
    }

    /// Rounds up to the grid.
    pub(crate) fn g_up(&self, nm: i64) -> i64 {
        (nm + self.grid - 1) / self.grid
    }

    pub(crate) fn var(&self, name: &str) -> Var {
        self.m.var(name).unwrap_or_else(|| panic!("no variable {}", name))
    }

    pub fn new(t: &'a Template, network: &'a Network) -> Builder<'a> {
        let lines = lines(network);
        let max_sites = 3 * lines.len() as i64 + 3;
        Builder { t, network, m: Model::new(&network.cell), lines, max_sites, grid: t.grid }
    }

    pub fn build(mut self) -> Result<Model, String> {
        self.check_devices()?;
        self.declare();
        self.gates();
        for row in [Row::N, Row::P] {
            self.row(row);
        }
        self.devices();
        self.symmetry();
        self.routing()?;
        Ok(self.m)
    }

    fn check_devices(&self) -> Result<(), String> {
        for d in &self.network.devices {
            let window = match d.row {
                Row::N => self.t.nmos.top - self.t.nmos.bottom,
                Row::P => self.t.pmos.top - self.t.pmos.bottom,
            };
            if d.width > window {
                return Err(format!("{}: {} is {} nm wide, more than the {} nm window", self.network.cell, d.name, d.width, window));
            }
            if d.length != self.network.devices[0].length {
                return Err(format!("{}: every device must have the same length", self.network.cell));
            }
            column(self.t, d.row, d.width).map_err(|e| format!("{}: {}: {}", self.network.cell, d.name, e))?;
        }
        Ok(())
    }

    fn declare(&mut self) {
        let xmax = self.max_sites * self.g(self.t.site.width);
        self.m.int("width_sites", 1, self.max_sites);
        self.m.int("gate_contact_y", 0, self.g(self.t.site.height));
        for l in 0..self.lines.len() {
            self.m.int(&format!("line_x_{}", l), 0, xmax);
            self.m.int(&format!("pad_x_{}", l), 0, xmax);
            for k in l + 1..self.lines.len() {
                self.m.bool(&format!("order_{}_{}", l, k));
            }
        }
        for d in 0..self.network.devices.len() {
            let dev = self.network.devices[d].name.clone();
            self.m.bool(&format!("flip_{}", dev));
            for side in ["lo", "hi"] {
                self.m.int(&format!("act_{}_{}", side, dev), 0, xmax);
                self.m.int(&format!("col_{}_{}", side, dev), 0, xmax);
                self.m.bool(&format!("cont_{}_{}", side, dev));
            }
            for t in 0..2 {
                self.m.int(&format!("term_x_{}_{}", dev, t), 0, xmax);
                self.m.bool(&format!("term_c_{}_{}", dev, t));
            }
        }
    }

    /// left(l, k): line l lies left of line k.
    pub(crate) fn left(&self, l: usize, k: usize) -> Lit {
        if l < k {
            self.var(&format!("order_{}_{}", l, k)).lit()
        } else {
            self.var(&format!("order_{}_{}", k, l)).lit().not()
        }
    }

    fn gates(&mut self) {
        let length = self.g(self.network.devices[0].length);
        let gat_b = self.g(self.t.rule("Gat.b"));
        let half_pad = self.g(self.t.gate_contact.pad) / 2;
        let site = self.g(self.t.site.width);
        let width = self.var("width_sites");
        let edge = gat_b / 2;

        for l in 0..self.lines.len() {
            let x = self.var(&format!("line_x_{}", l));
            let pad = self.var(&format!("pad_x_{}", l));

            // PAD OVER ITS LINE
            self.m.linear("gate_pad", &[], &[(pad, 1), (x, -1)], length - half_pad, half_pad);

            // CELL EDGES
            self.m.at_least("Gat.b", &[], &[(x, 1)], edge);
            self.m.at_most("Gat.b", &[], &[(x, 1), (width, -site)], -edge - length);
            self.m.at_least("Gat.b", &[], &[(pad, 1)], edge + half_pad);
            self.m.at_most("Gat.b", &[], &[(pad, 1), (width, -site)], -edge - half_pad);

            for k in 0..self.lines.len() {
                if k == l {
                    continue;
                }
                let before = self.left(l, k);
                let xk = self.var(&format!("line_x_{}", k));
                let padk = self.var(&format!("pad_x_{}", k));
                self.m.at_least("Gat.b", &[before], &[(xk, 1), (x, -1)], length + gat_b);
                self.m.at_least("Gat.b", &[before], &[(padk, 1), (pad, -1)], 2 * half_pad + gat_b);
                self.m.at_least("Gat.b", &[before], &[(padk, 1), (x, -1)], half_pad + length + gat_b);
                self.m.at_least("Gat.b", &[before], &[(xk, 1), (pad, -1)], half_pad + gat_b);
                // Distinct gates never merge into one longer device, whatever the rules say.
                self.m.at_least("struct.gate_separation", &[before], &[(xk, 1), (x, -1)], length + 1);
            }
        }

        // GATE CONTACT AGAINST THE WINDOWS
        let y = self.var("gate_contact_y");
        let cont = self.g(self.t.gate_contact.cont);
        let pad_below = (self.g(self.t.gate_contact.pad) - cont) / 2;
        self.m.linear("template.gate_track", &[], &[(y, 1)], self.g(self.t.gate_contact_y()), self.g(self.t.gate_contact_y()));
        for d in &self.network.devices {
            let (y0, y1) = active_y(self.t, d.row, d.width);
            match d.row {
                Row::N => {
                    self.m.at_least("Cnt.e", &[], &[(y, 1)], self.g(y1) + self.g(self.t.rule("Cnt.e")));
                    self.m.at_least("Gat.d", &[], &[(y, 1)], self.g(y1) + pad_below + self.g(self.t.rule("Gat.d")));
                }
                Row::P => {
                    self.m.at_most("Cnt.e", &[], &[(y, 1)], self.g(y0) - cont - self.g(self.t.rule("Cnt.e")));
                    self.m.at_most("Gat.d", &[], &[(y, 1)], self.g(y0) - cont - pad_below - self.g(self.t.rule("Gat.d")));
                }
            }
        }
    }

    /// Lines with the same gate and the same diffusion nets in both rows.
    pub fn interchangeable(&self, l: usize, k: usize) -> bool {
        let (a, b) = (&self.lines[l], &self.lines[k]);
        let same = |x: Option<usize>, y: Option<usize>| match (x, y) {
            (None, None) => true,
            (Some(x), Some(y)) => {
                let (dx, dy) = (&self.network.devices[x], &self.network.devices[y]);
                let mut tx = dx.terminals.clone();
                let mut ty = dy.terminals.clone();
                tx.sort();
                ty.sort();
                dx.width == dy.width && tx == ty
            }
            _ => false,
        };
        a.gate == b.gate && same(a.n, b.n) && same(a.p, b.p)
    }

    /// Keeps one of each set of mirror and swap images of a placement: interchangeable lines
    /// in their given order, and the first two lines that have no twin left to right.
    fn symmetry(&mut self) {
        let count = self.lines.len();
        let mut single = Vec::new();
        for l in 0..count {
            let twins: Vec<usize> = (0..count).filter(|&k| k != l && self.interchangeable(l, k)).collect();
            for &k in twins.iter().filter(|&&k| k > l) {
                let before = self.left(l, k);
                self.m.or("symmetry", &[], &[before]);
            }
            if twins.is_empty() {
                single.push(l);
            }
        }
        if let [a, b, ..] = single[..] {
            let before = self.left(a, b);
            self.m.or("symmetry", &[], &[before]);
        }
    }

    pub(crate) fn row_lines(&self, row: Row) -> Vec<usize> {
        (0..self.lines.len()).filter(|&l| self.lines[l].device(row).is_some()).collect()
    }

    fn row(&mut self, row: Row) {
        let members = self.row_lines(row);
        let tag = format!("{:?}", row);
        let mut all_adj = Vec::new();
        for &l in &members {
            for &k in &members {
                if l == k {
                    continue;
                }
                let adj = self.m.bool(&format!("adj_{}_{}_{}", tag, l, k));
                let shc = self.m.bool(&format!("shc_{}_{}_{}", tag, l, k));
                let shn = self.m.bool(&format!("shn_{}_{}_{}", tag, l, k));
                all_adj.push((adj, 1));

                // NEIGHBOURS IN ORDER
                let before = self.left(l, k);
                self.m.or("order", &[adj.lit()], &[before]);
                for &j in &members {
                    if j != l && j != k {
                        let (a, b) = (self.left(l, j), self.left(j, k));
                        self.m.or("order", &[adj.lit()], &[a.not(), b.not()]);
                    }
                }
                self.m.at_most("order", &[], &[(shc, 1), (shn, 1), (adj, -1)], 0);

                // SHARED DIFFUSION NEEDS ONE NET
                let (dl, dk) = (self.lines[l].device(row).unwrap(), self.lines[k].device(row).unwrap());
                let (left_dev, right_dev) = (&self.network.devices[dl], &self.network.devices[dk]);
                let fl = self.var(&format!("flip_{}", left_dev.name));
                let fk = self.var(&format!("flip_{}", right_dev.name));
                for a in 0..2 {
                    for b in 0..2 {
                        let right_net = &left_dev.terminals[1 - a];
                        let left_net = &right_dev.terminals[b];
                        let not_combo = [
                            if a == 0 { fl.lit() } else { fl.lit().not() },
                            if b == 0 { fk.lit() } else { fk.lit().not() },
                        ];
                        let free = self.network.contact_free(right_net);
                        if right_net != left_net || free {
                            self.m.or("diffusion", &[shc.lit()], &not_combo);
                        }
                        if right_net != left_net || !free {
                            self.m.or("diffusion", &[shn.lit()], &not_combo);
                        }
                    }
                }
            }
        }
        if !members.is_empty() {
            let n = members.len() as i64 - 1;
            self.m.linear("order", &[], &all_adj, n, n);
            for &l in &members {
                let out: Vec<(Var, i64)> =
                    members.iter().filter(|&&k| k != l).map(|&k| (self.var(&format!("adj_{}_{}_{}", tag, l, k)), 1)).collect();
                let inn: Vec<(Var, i64)> =
                    members.iter().filter(|&&k| k != l).map(|&k| (self.var(&format!("adj_{}_{}_{}", tag, k, l)), 1)).collect();
                self.m.at_most("order", &[], &out, 1);
                self.m.at_most("order", &[], &inn, 1);
            }
        }
    }

    fn devices(&mut self) {
        let length = self.g(self.network.devices[0].length);
        let half_cont = self.g(self.t.rule("Cnt.a")) / 2;
        let cnt_f = self.g(self.t.rule("Cnt.f"));
        let cnt_c = self.g(self.t.rule("Cnt.c"));
        let act_b = self.g(self.t.rule("Act.b"));
        let gat_d = self.g(self.t.rule("Gat.d"));
        let cnt_b = self.g(self.t.rule("Cnt.b"));
        let psd_c = self.g(self.t.rule("pSD.c"));
        let site = self.g(self.t.site.width);
        let width = self.var("width_sites");

        for (l, line) in self.lines.clone().iter().enumerate() {
            let x = self.var(&format!("line_x_{}", l));
            for row in [Row::N, Row::P] {
                let Some(d) = line.device(row) else { continue };
                let dev = self.network.devices[d].name.clone();
                let v = |s: &Self, n: &str| s.var(&format!("{}_{}", n, dev));
                let (act_lo, act_hi, col_lo, col_hi) = (v(self, "act_lo"), v(self, "act_hi"), v(self, "col_lo"), v(self, "col_hi"));
                let (cont_lo, cont_hi, flip) = (v(self, "cont_lo").lit(), v(self, "cont_hi").lit(), v(self, "flip").lit());

                // CONTACTS BESIDE THE GATE
                self.m.at_least("Cnt.f", &[cont_lo], &[(x, 1), (col_lo, -1)], half_cont + cnt_f);
                self.m.at_least("Cnt.f", &[cont_hi], &[(col_hi, 1), (x, -1)], length + half_cont + cnt_f);
                self.m.at_least("Cnt.c", &[cont_lo], &[(col_lo, 1), (act_lo, -1)], half_cont + cnt_c);
                self.m.at_least("Cnt.c", &[cont_hi], &[(act_hi, 1), (col_hi, -1)], half_cont + cnt_c);
                self.m.at_most("diffusion", &[cont_lo], &[(col_lo, 1), (act_lo, -1)], half_cont + cnt_c);
                self.m.at_most("diffusion", &[cont_hi], &[(act_hi, 1), (col_hi, -1)], half_cont + cnt_c);
                self.m.at_least("diffusion", &[], &[(x, 1), (act_lo, -1)], 1);
                self.m.at_least("diffusion", &[], &[(act_hi, 1), (x, -1)], length + 1);

                // CELL EDGES
                self.m.at_least("Act.b", &[], &[(act_lo, 1)], act_b / 2);
                self.m.at_most("Act.b", &[], &[(act_hi, 1), (width, -site)], -(act_b - act_b / 2));
                if row == Row::P {
                    self.m.at_least("pSD.c", &[], &[(act_lo, 1)], psd_c);
                    self.m.at_most("pSD.c", &[], &[(act_hi, 1), (width, -site)], -psd_c);
                }

                // TERMINALS FOLLOW THE ORIENTATION
                let t = |s: &Self, n: &str, i: usize| s.var(&format!("{}_{}_{}", n, dev, i));
                let (x0, x1, c0, c1) = (t(self, "term_x", 0), t(self, "term_x", 1), t(self, "term_c", 0), t(self, "term_c", 1));
                for (when, lo_term, hi_term) in [(flip.not(), (x0, c0), (x1, c1)), (flip, (x1, c1), (x0, c0))] {
                    self.m.linear("diffusion", &[when], &[(lo_term.0, 1), (col_lo, -1)], 0, 0);
                    self.m.linear("diffusion", &[when], &[(hi_term.0, 1), (col_hi, -1)], 0, 0);
                    self.m.linear("diffusion", &[when], &[(lo_term.1, 1), (cont_lo.var, -1)], 0, 0);
                    self.m.linear("diffusion", &[when], &[(hi_term.1, 1), (cont_hi.var, -1)], 0, 0);
                }

                // A TERMINAL WITHOUT CONTACT IS SHARED
                let tag = format!("{:?}", row);
                let members = self.row_lines(row);
                let mut from_left = vec![(cont_lo.var, 1)];
                let mut to_right = vec![(cont_hi.var, 1)];
                for &k in members.iter().filter(|&&k| k != l) {
                    from_left.push((self.var(&format!("shn_{}_{}_{}", tag, k, l)), 1));
                    to_right.push((self.var(&format!("shn_{}_{}_{}", tag, l, k)), 1));
                }
                self.m.linear("diffusion", &[], &from_left, 1, 1);
                self.m.linear("diffusion", &[], &to_right, 1, 1);

                // NEIGHBOUR ON THE RIGHT
                for &k in members.iter().filter(|&&k| k != l) {
                    let other = self.network.devices[self.lines[k].device(row).unwrap()].name.clone();
                    let xk = self.var(&format!("line_x_{}", k));
                    let (o_act_lo, o_col_lo) = (self.var(&format!("act_lo_{}", other)), self.var(&format!("col_lo_{}", other)));
                    let adj = self.var(&format!("adj_{}_{}_{}", tag, l, k)).lit();
                    let shc = self.var(&format!("shc_{}_{}_{}", tag, l, k)).lit();
                    let shn = self.var(&format!("shn_{}_{}_{}", tag, l, k)).lit();

                    self.m.linear("diffusion", &[shc], &[(col_hi, 1), (o_col_lo, -1)], 0, 0);
                    self.m.linear("diffusion", &[shn], &[(act_hi, 1), (xk, -1)], 0, 0);
                    self.m.linear("diffusion", &[shn], &[(o_act_lo, 1), (x, -1)], length, length);

                    // WIDTH STEPS
                    // The wider active stops Gat.d short of the narrower gate, which leaves no room
                    // for a diffusion shared without a contact.
                    let (own_width, other_width) = (self.network.devices[d].width, self.network.devices[self.lines[k].device(row).unwrap()].width);
                    if own_width != other_width {
                        self.m.linear("Gat.d", &[], &[(shn.var, 1)], 0, 0);
                        if own_width > other_width {
                            self.m.at_least("Gat.d", &[shc], &[(xk, 1), (act_hi, -1)], gat_d);
                        } else {
                            self.m.at_least("Gat.d", &[shc], &[(o_act_lo, 1), (x, -1)], length + gat_d);
                        }
                    }

                    let split = [adj, shc.not(), shn.not()];
                    self.m.at_least("Act.b", &split, &[(o_act_lo, 1), (act_hi, -1)], act_b);
                    self.m.at_least("Gat.d", &split, &[(xk, 1), (act_hi, -1)], gat_d);
                    self.m.at_least("Gat.d", &split, &[(o_act_lo, 1), (x, -1)], length + gat_d);
                    self.m.at_least("Cnt.b", &split, &[(o_col_lo, 1), (col_hi, -1)], 2 * half_cont + cnt_b);
                }
            }
        }
    }
}

/// The model of a cell, after folding its wide devices into fingers.
pub fn build(t: &Template, network: &Network) -> Result<Model, String> {
    let folded = fold(t, network)?;
    Builder::new(t, &folded).build()
}

/// The full model with every routing group dropped by name; its least width is a lower bound.
pub fn placement(full: &Model) -> Model {
    let mut model = full.clone();
    for group in ROUTING_GROUPS {
        model.drop_group(group);
    }
    model
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;
    use thresh_cells::Library;

    fn model(set: &str, inputs: &str) -> Model {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let template = Template::load(&root.join("template.toml")).unwrap();
        let text = format!(
            "kit = \"ihp-sg13g2\"\nnmos = \"sg13_lv_nmos\"\npmos = \"sg13_lv_pmos\"\nlength = 130\n\
             [[cell]]\nname = \"G\"\nkind = \"logic\"\ninputs = [{}]\noutput = \"Y\"\nset = \"{}\"\n\
             inverted = true\nnmos_width = 740\npmos_width = 1120\n",
            inputs, set
        );
        let library = Library::parse(&text).unwrap();
        let network = Network::build(&library, &library.cells[0]).unwrap();
        build(&template, &network).unwrap()
    }

    #[test]
    fn every_rule_is_a_named_group() {
        let groups = model("A & B", "\"A\", \"B\"").groups();
        for rule in [
            "Gat.b", "Gat.d", "Cnt.b", "Cnt.c", "Cnt.e", "Cnt.f", "Act.b", "pSD.c", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c",
            "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "struct.gate_separation", "symmetry",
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
        let model = builder.build().unwrap();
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
        let forbidden: Vec<String> = model
            .constraints
            .iter()
            .filter(|c| c.group == "Gat.d")
            .filter_map(|c| match &c.body {
                crate::ir::Body::Linear { terms, lo: 0, hi: 0 } if terms.len() == 1 => Some(model.name(terms[0].0).to_string()),
                _ => None,
            })
            .collect();
        assert_eq!(forbidden, ["shn_N_0_1", "shn_N_1_0"]);
    }
}
