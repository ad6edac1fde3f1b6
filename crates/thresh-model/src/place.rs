use crate::ir::{Lit, Model, Var};
use thresh_cells::network::{Device, Network, Row, VDD, VSS};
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

/// A terminal on the rail of its own row, whose column runs into the rail.
pub fn joins_rail(net: &str, row: Row) -> bool {
    (net == VSS && row == Row::N) || (net == VDD && row == Row::P)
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

/// The three ways two neighbouring devices of a row meet across a gap.
pub const GAP_KINDS: [&str; 3] = ["shc", "shn", "brk"];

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

    pub fn slots(&self) -> usize {
        self.lines.len()
    }

    /// The placement: slots, gate lines, devices and the gaps of both rows.
    pub fn place(&mut self) -> Result<(), String> {
        self.check_devices()?;
        self.declare();
        self.slot_chain();
        self.gates();
        self.devices();
        for row in [Row::N, Row::P] {
            self.row(row);
        }
        self.symmetry();
        Ok(())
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
        let slots = self.slots();
        self.m.int("width_sites", 1, self.max_sites);
        self.m.int("gate_contact_y", 0, self.g(self.t.site.height));
        for s in 0..slots {
            self.m.int(&format!("x_slot_{}", s), 0, xmax);
            self.m.int(&format!("pad_slot_{}", s), 0, xmax);
        }
        for l in 0..self.lines.len() {
            self.m.int(&format!("line_x_{}", l), 0, xmax);
            self.m.int(&format!("pad_x_{}", l), 0, xmax);
            for s in 0..slots {
                self.m.bool(&format!("slot_{}_{}", l, s));
            }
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

    /// The literal that line l sits in slot s.
    pub(crate) fn at(&self, l: usize, s: usize) -> Lit {
        self.var(&format!("slot_{}_{}", l, s)).lit()
    }

    /// left(l, k): line l lies left of line k.
    pub(crate) fn left(&self, l: usize, k: usize) -> Lit {
        if l < k {
            self.var(&format!("order_{}_{}", l, k)).lit()
        } else {
            self.var(&format!("order_{}_{}", k, l)).lit().not()
        }
    }

    /// Slots in a chain: each line takes one slot and each slot one line, and only
    /// neighbouring slots keep the gate distances.
    fn slot_chain(&mut self) {
        let slots = self.slots();
        let length = self.g(self.network.devices[0].length);
        let gat_b = self.g(self.t.rule("Gat.b"));
        let half_pad = self.g(self.t.gate_contact.pad) / 2;

        // ONE LINE A SLOT
        for l in 0..self.lines.len() {
            let row: Vec<(Var, i64)> = (0..slots).map(|s| (self.at(l, s).var, 1)).collect();
            self.m.linear("slot", &[], &row, 1, 1);
            let (x, pad) = (self.var(&format!("line_x_{}", l)), self.var(&format!("pad_x_{}", l)));
            for s in 0..slots {
                let (xs, ps) = (self.var(&format!("x_slot_{}", s)), self.var(&format!("pad_slot_{}", s)));
                let here = self.at(l, s);
                self.m.linear("slot", &[here], &[(x, 1), (xs, -1)], 0, 0);
                self.m.linear("slot", &[here], &[(pad, 1), (ps, -1)], 0, 0);
            }
        }
        for s in 0..slots {
            let column: Vec<(Var, i64)> = (0..self.lines.len()).map(|l| (self.at(l, s).var, 1)).collect();
            self.m.linear("slot", &[], &column, 1, 1);
        }

        // ORDER OF TWO LINES
        // A ladder of "line l sits in slot s or before" literals keeps the order in clauses,
        // which z3 decides in its SAT core, instead of in sums of slot indices.
        for l in 0..self.lines.len() {
            for s in 0..slots {
                let upto = self.m.bool(&format!("upto_{}_{}", l, s));
                let here = self.at(l, s);
                self.m.or("slot", &[here], &[upto.lit()]);
                if s == 0 {
                    self.m.or("slot", &[upto.lit()], &[here]);
                } else {
                    let before = self.var(&format!("upto_{}_{}", l, s - 1)).lit();
                    self.m.or("slot", &[before], &[upto.lit()]);
                    self.m.or("slot", &[upto.lit()], &[before, here]);
                }
            }
        }
        for l in 0..self.lines.len() {
            for k in 0..self.lines.len() {
                if k == l {
                    continue;
                }
                let before = self.left(l, k);
                for s in 0..slots {
                    let (here, upto) = (self.at(l, s), self.var(&format!("upto_{}_{}", k, s)).lit());
                    self.m.or("slot", &[here, upto], &[before.not()]);
                    self.m.or("slot", &[here, upto.not()], &[before]);
                }
            }
        }

        // NEIGHBOURING SLOTS
        for s in 0..slots.saturating_sub(1) {
            let (x, pad) = (self.var(&format!("x_slot_{}", s)), self.var(&format!("pad_slot_{}", s)));
            let (xn, padn) = (self.var(&format!("x_slot_{}", s + 1)), self.var(&format!("pad_slot_{}", s + 1)));
            self.m.at_least("Gat.b", &[], &[(xn, 1), (x, -1)], length + gat_b);
            self.m.at_least("Gat.b", &[], &[(padn, 1), (pad, -1)], 2 * half_pad + gat_b);
            self.m.at_least("Gat.b", &[], &[(padn, 1), (x, -1)], half_pad + length + gat_b);
            self.m.at_least("Gat.b", &[], &[(xn, 1), (pad, -1)], half_pad + gat_b);
            // Distinct gates never merge into one longer device, whatever the rules say.
            self.m.at_least("struct.gate_separation", &[], &[(xn, 1), (x, -1)], length + 1);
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

    /// The routing estimate that orders a master's placements: the most nets crossing one gap between
    /// slots, then the sum of the nets' spans in slots. It bounds nothing, so any placement keeps a value.
    pub fn estimate(&mut self) {
        let slots = self.slots() as i64;
        let mut spans: Vec<(Var, i64)> = Vec::new();
        let mut crossing: Vec<Vec<(Var, i64)>> = vec![Vec::new(); self.slots().saturating_sub(1)];
        for net in self.network.nets().into_iter().filter(|n| n != VDD && n != VSS) {
            let touching: Vec<usize> = (0..self.lines.len())
                .filter(|&l| {
                    let line = &self.lines[l];
                    line.gate == net || [line.n, line.p].into_iter().flatten().any(|d| self.network.devices[d].terminals.contains(&net))
                })
                .collect();
            if touching.len() < 2 {
                continue;
            }
            let tag = name(&net);
            let lo = self.m.int(&format!("span_lo_{}", tag), 0, slots - 1);
            let hi = self.m.int(&format!("span_hi_{}", tag), 0, slots - 1);
            for &l in &touching {
                for s in 0..self.slots() {
                    let here = self.at(l, s);
                    self.m.at_most("estimate", &[here], &[(lo, 1)], s as i64);
                    self.m.at_least("estimate", &[here], &[(hi, 1)], s as i64);
                }
            }
            spans.push((hi, 1));
            spans.push((lo, -1));

            // A net crosses a gap unless it starts right of it or ends left of it.
            for (g, sum) in crossing.iter_mut().enumerate() {
                let cross = self.m.bool(&format!("cross_{}_{}", tag, g));
                let right = self.m.bool(&format!("starts_right_{}_{}", tag, g));
                let left = self.m.bool(&format!("ends_left_{}_{}", tag, g));
                self.m.at_least("estimate", &[right.lit()], &[(lo, 1)], g as i64 + 1);
                self.m.at_most("estimate", &[left.lit()], &[(hi, 1)], g as i64);
                self.m.or("estimate", &[], &[cross.lit(), right.lit(), left.lit()]);
                sum.push((cross, -1));
            }
        }
        let nets = spans.len() as i64 / 2;
        let peak = self.m.int("estimate_peak", 0, nets);
        for sum in &crossing {
            let mut terms = sum.clone();
            terms.push((peak, 1));
            self.m.at_least("estimate", &[], &terms, 0);
        }
        let mut objective = vec![(peak, nets * (slots - 1) + 1)];
        objective.extend(spans);
        self.m.objective = objective;
        self.m.objective_offset = 0;
    }

    pub(crate) fn row_lines(&self, row: Row) -> Vec<usize> {
        (0..self.lines.len()).filter(|&l| self.lines[l].device(row).is_some()).collect()
    }

    /// Nets of a row's diffusion, in a fixed order.
    pub(crate) fn row_nets(&self, row: Row) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for d in self.network.devices.iter().filter(|d| d.row == row) {
            for t in &d.terminals {
                if !nets.contains(t) {
                    nets.push(t.clone());
                }
            }
        }
        nets
    }

    fn row_widths(&self, row: Row) -> Vec<i64> {
        let mut widths: Vec<i64> = self.network.devices.iter().filter(|d| d.row == row).map(|d| d.width).collect();
        widths.sort();
        widths.dedup();
        widths
    }

    /// Net of the terminal on a device's left (side 0) or right (side 1) for an orientation.
    fn side_net(&self, device: usize, side: usize, flipped: bool) -> &str {
        let terminals = &self.network.devices[device].terminals;
        &terminals[if flipped { 1 - side } else { side }]
    }

    /// One row of slots. The right side of the last device so far is carried across every slot
    /// without a device of this row, so a gap joins two devices with empty slots between them.
    fn row(&mut self, row: Row) {
        let members = self.row_lines(row);
        if members.is_empty() {
            return;
        }
        let slots = self.slots();
        let tag = format!("{:?}", row);
        let xmax = self.max_sites * self.g(self.t.site.width);
        let length = self.g(self.network.devices[0].length);
        let half_cont = self.g(self.t.rule("Cnt.a")) / 2;
        let act_b = self.g(self.t.rule("Act.b"));
        let gat_d = self.g(self.t.rule("Gat.d"));
        let cnt_b = self.g(self.t.rule("Cnt.b"));
        let nets = self.row_nets(row);
        let widths = self.row_widths(row);
        let v = |s: &Self, what: &str, slot: usize| s.var(&format!("{}_{}_{}", what, tag, slot));

        // CARRIED RIGHT SIDE
        for s in 0..slots {
            self.m.bool(&format!("in_{}_{}", tag, s));
            self.m.bool(&format!("any_{}_{}", tag, s));
            self.m.bool(&format!("ccont_{}_{}", tag, s));
            for what in ["cact", "ccol", "cx"] {
                self.m.int(&format!("{}_{}_{}", what, tag, s), 0, xmax);
            }
            for n in 0..nets.len() {
                self.m.bool(&format!("cnet_{}_{}_{}", tag, s, n));
            }
            if widths.len() > 1 {
                for w in 0..widths.len() {
                    self.m.bool(&format!("cwidth_{}_{}_{}", tag, s, w));
                }
            }
        }
        for s in 0..slots {
            let present = v(self, "in", s);
            let any = v(self, "any", s);
            let mut terms: Vec<(Var, i64)> = members.iter().map(|&l| (self.at(l, s).var, 1)).collect();
            terms.push((present, -1));
            self.m.linear("diffusion", &[], &terms, 0, 0);
            if s == 0 {
                self.m.linear("diffusion", &[], &[(any, 1), (present, -1)], 0, 0);
            } else {
                let before = v(self, "any", s - 1);
                self.m.at_least("diffusion", &[], &[(any, 1), (present, -1)], 0);
                self.m.at_least("diffusion", &[], &[(any, 1), (before, -1)], 0);
                self.m.at_most("diffusion", &[], &[(any, 1), (present, -1), (before, -1)], 0);
            }
            let mut one_hot: Vec<(Var, i64)> = (0..nets.len()).map(|n| (self.var(&format!("cnet_{}_{}_{}", tag, s, n)), 1)).collect();
            one_hot.push((any, -1));
            self.m.linear("diffusion", &[], &one_hot, 0, 0);
            if widths.len() > 1 {
                let mut one_hot: Vec<(Var, i64)> = (0..widths.len()).map(|w| (self.var(&format!("cwidth_{}_{}_{}", tag, s, w)), 1)).collect();
                one_hot.push((any, -1));
                self.m.linear("diffusion", &[], &one_hot, 0, 0);
            }

            // The device in this slot sets the carried side.
            let (cact, ccol, cx, ccont) = (v(self, "cact", s), v(self, "ccol", s), v(self, "cx", s), v(self, "ccont", s));
            let xs = self.var(&format!("x_slot_{}", s));
            self.m.linear("diffusion", &[present.lit()], &[(cx, 1), (xs, -1)], 0, 0);
            for &l in &members {
                let d = self.lines[l].device(row).unwrap();
                let dev = self.network.devices[d].name.clone();
                let here = self.at(l, s);
                let flip = self.var(&format!("flip_{}", dev)).lit();
                self.m.linear("diffusion", &[here], &[(cact, 1), (self.var(&format!("act_hi_{}", dev)), -1)], 0, 0);
                self.m.linear("diffusion", &[here], &[(ccol, 1), (self.var(&format!("col_hi_{}", dev)), -1)], 0, 0);
                self.m.linear("diffusion", &[here], &[(ccont, 1), (self.var(&format!("cont_hi_{}", dev)), -1)], 0, 0);
                for (when, flipped) in [(flip.not(), false), (flip, true)] {
                    let n = nets.iter().position(|n| n == self.side_net(d, 1, flipped)).unwrap();
                    let net = self.var(&format!("cnet_{}_{}_{}", tag, s, n));
                    self.m.linear("diffusion", &[here, when], &[(net, 1)], 1, 1);
                }
                if widths.len() > 1 {
                    let w = widths.iter().position(|&w| w == self.network.devices[d].width).unwrap();
                    let width = self.var(&format!("cwidth_{}_{}_{}", tag, s, w));
                    self.m.linear("diffusion", &[here], &[(width, 1)], 1, 1);
                }
            }

            // An empty slot keeps the side of the last device.
            if s > 0 {
                let mut carried: Vec<(Var, Var)> = ["cact", "ccol", "cx", "ccont"].iter().map(|w| (v(self, w, s), v(self, w, s - 1))).collect();
                for n in 0..nets.len() {
                    carried.push((self.var(&format!("cnet_{}_{}_{}", tag, s, n)), self.var(&format!("cnet_{}_{}_{}", tag, s - 1, n))));
                }
                if widths.len() > 1 {
                    for w in 0..widths.len() {
                        carried.push((self.var(&format!("cwidth_{}_{}_{}", tag, s, w)), self.var(&format!("cwidth_{}_{}_{}", tag, s - 1, w))));
                    }
                }
                for (now, then) in carried {
                    self.m.linear("diffusion", &[present.lit().not()], &[(now, 1), (then, -1)], 0, 0);
                }
            }
        }

        // THE LAST DEVICE ENDS IN A CONTACT
        let (any, ccont) = (v(self, "any", slots - 1), v(self, "ccont", slots - 1));
        self.m.linear("diffusion", &[any.lit()], &[(ccont, 1)], 1, 1);

        // GAPS
        for s in 0..slots - 1 {
            let kinds: Vec<Var> = GAP_KINDS.iter().map(|k| self.m.bool(&format!("{}_{}_{}", k, tag, s))).collect();
            let (shc, shn, brk) = (kinds[0].lit(), kinds[1].lit(), kinds[2].lit());
            let (any, next) = (v(self, "any", s), v(self, "in", s + 1));
            let mut sum: Vec<(Var, i64)> = kinds.iter().map(|&k| (k, 1)).collect();
            sum.push((any, -1));
            self.m.at_most("diffusion", &[], &sum, 0);
            sum.pop();
            sum.push((next, -1));
            self.m.at_most("diffusion", &[], &sum, 0);
            sum.push((any, -1));
            self.m.at_least("diffusion", &[], &sum, -1);

            let (cact, ccol, cx, ccont) = (v(self, "cact", s), v(self, "ccol", s), v(self, "cx", s), v(self, "ccont", s));
            let xn = self.var(&format!("x_slot_{}", s + 1));
            self.m.linear("diffusion", &[shc], &[(ccont, 1)], 1, 1);
            self.m.linear("diffusion", &[brk], &[(ccont, 1)], 1, 1);
            self.m.linear("diffusion", &[shn], &[(ccont, 1)], 0, 0);
            self.m.linear("diffusion", &[shn], &[(cact, 1), (xn, -1)], 0, 0);

            // PITCH OF EACH GAP KIND
            // Implied by the rules below, and stated on the gate lines as well so that a solver
            // bounds the slot x from the gap kinds alone.
            let cnt_f = self.g(self.t.rule("Cnt.f"));
            let cnt_c = self.g(self.t.rule("Cnt.c"));
            self.m.at_least("Cnt.f", &[shc], &[(xn, 1), (cx, -1)], length + 2 * (half_cont + cnt_f));
            self.m.at_least("Act.b", &[brk], &[(xn, 1), (cx, -1)], length + 2 * (2 * half_cont + cnt_f + cnt_c) + act_b);

            self.m.at_least("Gat.d", &[brk], &[(xn, 1), (cact, -1)], gat_d);

            for &k in &members {
                let d = self.lines[k].device(row).unwrap();
                let dev = self.network.devices[d].name.clone();
                let here = self.at(k, s + 1);
                let flip = self.var(&format!("flip_{}", dev)).lit();
                let (act_lo, col_lo, cont_lo) = (
                    self.var(&format!("act_lo_{}", dev)),
                    self.var(&format!("col_lo_{}", dev)),
                    self.var(&format!("cont_lo_{}", dev)),
                );

                // SHARED DIFFUSION NEEDS ONE NET
                for (when, flipped) in [(flip.not(), false), (flip, true)] {
                    let net = self.side_net(d, 0, flipped).to_string();
                    let n = nets.iter().position(|x| *x == net).unwrap();
                    let carried = self.var(&format!("cnet_{}_{}_{}", tag, s, n));
                    for kind in [shc, shn] {
                        self.m.linear("diffusion", &[here, when, kind], &[(carried, 1)], 1, 1);
                    }
                    let refused = if self.network.contact_free(&net) { shc } else { shn };
                    self.m.or("diffusion", &[here, when], &[refused.not()]);
                }

                // SIDES THAT MEET
                self.m.linear("diffusion", &[here, shc], &[(col_lo, 1), (ccol, -1)], 0, 0);
                self.m.linear("diffusion", &[here, shn], &[(act_lo, 1), (cx, -1)], length, length);
                self.m.linear("diffusion", &[here, shn], &[(cont_lo, 1)], 0, 0);
                self.m.linear("diffusion", &[here, shc], &[(cont_lo, 1)], 1, 1);
                self.m.linear("diffusion", &[here, brk], &[(cont_lo, 1)], 1, 1);
                self.m.at_least("Act.b", &[here, brk], &[(act_lo, 1), (cact, -1)], act_b);
                self.m.at_least("Gat.d", &[here, brk], &[(act_lo, 1), (cx, -1)], length + gat_d);
                self.m.at_least("Cnt.b", &[here, brk], &[(col_lo, 1), (ccol, -1)], 2 * half_cont + cnt_b);

                // WIDTH STEPS
                // The wider active stops Gat.d short of the narrower gate, which leaves no room
                // for a diffusion shared without a contact.
                if widths.len() > 1 {
                    let own = self.network.devices[d].width;
                    for (w, &other) in widths.iter().enumerate().filter(|(_, &w)| w != own) {
                        let wider = self.var(&format!("cwidth_{}_{}_{}", tag, s, w)).lit();
                        self.m.or("Gat.d", &[here, wider], &[shn.not()]);
                        if other > own {
                            self.m.at_least("Gat.d", &[here, wider, shc], &[(xn, 1), (cact, -1)], gat_d);
                        } else {
                            self.m.at_least("Gat.d", &[here, wider, shc], &[(act_lo, 1), (cx, -1)], length + gat_d);
                        }
                    }
                }
            }
        }

        // A DEVICE WITHOUT A GAP ON ITS LEFT TAKES A CONTACT THERE
        for &k in &members {
            let dev = self.network.devices[self.lines[k].device(row).unwrap()].name.clone();
            let cont_lo = self.var(&format!("cont_lo_{}", dev));
            let first = self.at(k, 0);
            self.m.linear("diffusion", &[first], &[(cont_lo, 1)], 1, 1);
            for s in 1..slots {
                let (here, any) = (self.at(k, s), v(self, "any", s - 1));
                self.m.linear("diffusion", &[here, any.lit().not()], &[(cont_lo, 1)], 1, 1);
            }
        }
    }

    fn devices(&mut self) {
        let length = self.g(self.network.devices[0].length);
        let half_cont = self.g(self.t.rule("Cnt.a")) / 2;
        let cnt_f = self.g(self.t.rule("Cnt.f"));
        let cnt_c = self.g(self.t.rule("Cnt.c"));
        let act_b = self.g(self.t.rule("Act.b"));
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
            }
        }
    }
}
