use crate::ir::{Lit, Model, Var};
use thresh_cells::network::{Network, Row, VDD, VSS};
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
#[derive(Debug, Clone)]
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
    let cont = template.rule("Cnt.a");
    let pitch = cont + template.rule("Cnt.b");
    let enclosure = template.rule("Cnt.c");
    let endcap = template.rule("M1.c1");
    let rail_clear = template.rails.width / 2 + template.rule("M1.b") + endcap;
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
    let contacts: Vec<i64> = (0..count).map(|i| start + i * pitch).collect();
    Ok(Column { metal_lo: start - endcap, metal_hi: start + span + endcap, contacts })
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

/// Vertical span of one Metal1 shape for each track that its net may take.
#[derive(Debug, Clone)]
enum Span {
    Fixed(i64, i64),
    Track(String, Vec<(i64, i64, i64)>),
}

#[derive(Debug, Clone)]
struct Shape {
    net: String,
    lo: (Var, i64),
    hi: (Var, i64),
    span: Span,
    exists: Vec<Lit>,
}

pub struct Builder<'a> {
    pub t: &'a Template,
    pub network: &'a Network,
    pub m: Model,
    pub lines: Vec<Line>,
    pub max_sites: i64,
    grid: i64,
}

fn name(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

impl<'a> Builder<'a> {
    fn g(&self, nm: i64) -> i64 {
        assert!(nm % self.grid == 0, "{} nm is off the grid", nm);
        nm / self.grid
    }

    /// Rounds up to the grid.
    fn g_up(&self, nm: i64) -> i64 {
        (nm + self.grid - 1) / self.grid
    }

    fn var(&self, name: &str) -> Var {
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
                return Err(format!(
                    "{}: {} is {} nm wide, more than the {} nm window; folding into fingers is not built yet",
                    self.network.cell, d.name, d.width, window
                ));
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
    fn left(&self, l: usize, k: usize) -> Lit {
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

    fn row_lines(&self, row: Row) -> Vec<usize> {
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

                    let split = [adj, shc.not(), shn.not()];
                    self.m.at_least("Act.b", &split, &[(o_act_lo, 1), (act_hi, -1)], act_b);
                    self.m.at_least("Gat.d", &split, &[(xk, 1), (act_hi, -1)], gat_d);
                    self.m.at_least("Gat.d", &split, &[(o_act_lo, 1), (x, -1)], length + gat_d);
                    self.m.at_least("Cnt.b", &split, &[(o_col_lo, 1), (col_hi, -1)], 2 * half_cont + cnt_b);
                }
            }
        }
    }

    fn track_span(&self, k: i64) -> (i64, i64) {
        let half = self.t.landing() / 2;
        (self.t.track_y(k) - half, self.t.track_y(k) + half)
    }

    fn routing(&mut self) -> Result<(), String> {
        let site = self.g(self.t.site.width);
        let xmax = self.max_sites * site;
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let m1_b = self.t.rule("M1.b");
        let width = self.var("width_sites");
        let tracks: Vec<i64> = (self.t.tracks.metal1_first..=self.t.tracks.metal1_last).collect();
        let gate_track = self.t.tracks.gate_track;
        let cont = self.t.gate_contact.cont;
        let endcap = self.t.rule("M1.c1");
        let gate_y = self.t.gate_contact_y();
        let rail_half = self.t.rails.width / 2;
        let height = self.t.site.height;

        // NETS AND THEIR SEGMENTS
        let nets: Vec<String> = self.network.nets().into_iter().filter(|n| n != VDD && n != VSS).collect();
        let mut shapes: Vec<Shape> = Vec::new();
        let mut stub_length: Vec<(Var, i64)> = Vec::new();
        for net in &nets {
            let tag = name(net);
            let lo = self.m.int(&format!("seg_lo_{}", tag), 0, xmax);
            let hi = self.m.int(&format!("seg_hi_{}", tag), 0, xmax);
            let exists = if self.network.contact_free(net) { Some(self.m.bool(&format!("seg_{}", tag))) } else { None };
            let mut one_hot = Vec::new();
            let mut spans = Vec::new();
            for &k in &tracks {
                let t = self.m.bool(&format!("track_{}_{}", tag, k));
                one_hot.push((t, 1));
                let (y0, y1) = self.track_span(k);
                spans.push((k, y0, y1));
            }
            match exists {
                Some(e) => {
                    one_hot.push((e, -1));
                    self.m.linear("track", &[], &one_hot, 0, 0);
                }
                None => self.m.linear("track", &[], &one_hot, 1, 1),
            }
            let present: Vec<Lit> = exists.map(|e| vec![e.lit()]).unwrap_or_default();
            self.m.at_least("route", &[], &[(hi, 1), (lo, -1)], 0);
            let area = self.t.rule("M1.d");
            let min_length = self.g_up((area + self.t.landing() - 1) / self.t.landing());
            self.m.at_least("M1.d", &present, &[(hi, 1), (lo, -1)], min_length);
            self.m.at_least("M1.b", &present, &[(lo, 1)], self.g(m1_b / 2));
            self.m.at_most("M1.b", &present, &[(hi, 1), (width, -site)], -self.g(m1_b / 2));
            shapes.push(Shape { net: net.clone(), lo: (lo, 0), hi: (hi, 0), span: Span::Track(net.clone(), spans), exists: present });
            stub_length.push((lo, -1));
            stub_length.push((hi, 1));

            // PIN ACCESS FROM A METAL2 TRACK
            if self.network.is_pin(net) {
                let reach = self.g(self.t.rule("V1.a") / 2 + self.t.rule("V1.c1"));
                let mut choice = Vec::new();
                for j in 0..self.max_sites {
                    let a = self.m.bool(&format!("access_{}_{}", tag, j));
                    choice.push((a, 1));
                    let x = self.g(self.t.m2_x(j));
                    self.m.at_most("pin_access", &[a.lit()], &[(lo, 1)], x - reach);
                    self.m.at_least("pin_access", &[a.lit()], &[(hi, 1)], x + reach);
                    self.m.at_least("pin_access", &[a.lit()], &[(width, 1)], j + 1);
                }
                self.m.linear("pin_access", &[], &choice, 1, 1);
            }
        }
        let pins: Vec<String> = nets.iter().filter(|n| self.network.is_pin(n)).cloned().collect();
        for j in 0..self.max_sites {
            let users: Vec<(Var, i64)> = pins.iter().map(|n| (self.var(&format!("access_{}_{}", name(n), j)), 1)).collect();
            if users.len() > 1 {
                self.m.at_most("pin_access", &[], &users, 1);
            }
        }

        // STUBS FROM DIFFUSION CONTACTS
        for dev in self.network.devices.clone() {
            let col = column(self.t, dev.row, dev.width)?;
            for t in 0..2 {
                let net = dev.terminals[t].clone();
                let x = self.var(&format!("term_x_{}_{}", dev.name, t));
                let has = self.var(&format!("term_c_{}_{}", dev.name, t)).lit();
                let span = if net == VSS {
                    Span::Fixed(-rail_half, col.metal_hi)
                } else if net == VDD {
                    Span::Fixed(col.metal_lo, height + rail_half)
                } else {
                    let seg_lo = self.var(&format!("seg_lo_{}", name(&net)));
                    let seg_hi = self.var(&format!("seg_hi_{}", name(&net)));
                    self.m.at_most("route", &[has], &[(seg_lo, 1), (x, -1)], -half_metal);
                    self.m.at_least("route", &[has], &[(seg_hi, 1), (x, -1)], half_metal);
                    if let Some(e) = self.m.var(&format!("seg_{}", name(&net))) {
                        self.m.or("route", &[has], &[e.lit()]);
                    }
                    let spans: Vec<(i64, i64, i64)> = tracks
                        .iter()
                        .map(|&k| {
                            let (y0, y1) = self.track_span(k);
                            (k, y0.min(col.metal_lo), y1.max(col.metal_hi))
                        })
                        .collect();
                    for &(k, y0, y1) in &spans {
                        let t = self.var(&format!("track_{}_{}", name(&net), k));
                        let (s0, s1) = self.track_span(k);
                        let extra = (y1 - y0) - (s1 - s0);
                        stub_length.push((t, self.g_up(extra)));
                    }
                    Span::Track(net.clone(), spans)
                };
                self.m.at_least("M1.b", &[has], &[(x, 1)], self.g(m1_b / 2) + half_metal);
                self.m.at_most("M1.b", &[has], &[(x, 1), (width, -site)], -self.g(m1_b / 2) - half_metal);
                shapes.push(Shape { net, lo: (x, -half_metal), hi: (x, half_metal), span, exists: vec![has] });
            }
        }

        // STUBS FROM GATE CONTACTS
        for (l, line) in self.lines.clone().iter().enumerate() {
            let pad = self.var(&format!("pad_x_{}", l));
            let net = &line.gate;
            let (seg_lo, seg_hi) = (self.var(&format!("seg_lo_{}", name(net))), self.var(&format!("seg_hi_{}", name(net))));
            let on_gate_track = self.var(&format!("track_{}_{}", name(net), gate_track)).lit();
            let reach = half_metal + self.g(endcap);
            self.m.at_most("M1.c1", &[on_gate_track], &[(seg_lo, 1), (pad, -1)], -reach);
            self.m.at_least("M1.c1", &[on_gate_track], &[(seg_hi, 1), (pad, -1)], reach);
            self.m.at_most("route", &[], &[(seg_lo, 1), (pad, -1)], -half_metal);
            self.m.at_least("route", &[], &[(seg_hi, 1), (pad, -1)], half_metal);
            let (p0, p1) = (gate_y - endcap, gate_y + cont + endcap);
            let spans: Vec<(i64, i64, i64)> = tracks
                .iter()
                .map(|&k| {
                    let (y0, y1) = self.track_span(k);
                    if k == gate_track {
                        (k, y0, y1)
                    } else {
                        (k, y0.min(p0), y1.max(p1))
                    }
                })
                .collect();
            for &(k, y0, y1) in &spans {
                let t = self.var(&format!("track_{}_{}", name(net), k));
                let (s0, s1) = self.track_span(k);
                stub_length.push((t, self.g_up((y1 - y0) - (s1 - s0))));
            }
            shapes.push(Shape {
                net: net.clone(),
                lo: (pad, -half_metal),
                hi: (pad, half_metal),
                span: Span::Track(net.clone(), spans),
                exists: vec![],
            });
        }

        // METAL1 SPACING
        let rail_top = rail_half;
        let rail_bottom = height - rail_half;
        for s in &shapes {
            if let Span::Track(net, spans) = &s.span {
                for &(k, y0, y1) in spans {
                    if y0 - rail_top < m1_b || rail_bottom - y1 < m1_b {
                        let t = self.var(&format!("track_{}_{}", name(net), k)).lit();
                        let mut cond = s.exists.clone();
                        cond.push(t);
                        self.m.or("M1.b", &cond, &[]);
                    }
                }
            }
        }
        let mut pair = 0;
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let (a, b) = (&shapes[i], &shapes[j]);
                if a.net == b.net {
                    continue;
                }
                let cases = conflicts(&a.span, &b.span, m1_b);
                if cases.is_empty() {
                    continue;
                }
                pair += 1;
                let order = self.m.bool(&format!("m1_order_{}", pair));
                for case in cases {
                    let mut cond: Vec<Lit> = a.exists.iter().chain(b.exists.iter()).copied().collect();
                    for (net, k) in case {
                        cond.push(self.var(&format!("track_{}_{}", name(&net), k)).lit());
                    }
                    let space = self.g(m1_b);
                    let mut first = cond.clone();
                    first.push(order.lit());
                    self.m.at_least("M1.b", &first, &[(b.lo.0, 1), (a.hi.0, -1)], space + a.hi.1 - b.lo.1);
                    let mut second = cond;
                    second.push(order.lit().not());
                    self.m.at_least("M1.b", &second, &[(a.lo.0, 1), (b.hi.0, -1)], space + b.hi.1 - a.lo.1);
                }
            }
        }

        // OBJECTIVE: SITES, THEN METAL2 SEGMENTS, THEN METAL1 LENGTH
        let mut bound = 0;
        for (v, c) in &stub_length {
            let def = &self.m.vars[v.0];
            bound += (c * def.hi).max(c * def.lo).abs();
        }
        let metal2_segments_max = 0;
        let weight = (bound + 1) * (metal2_segments_max + 1);
        let mut objective = vec![(width, weight)];
        objective.extend(stub_length);
        self.m.objective = objective;
        Ok(())
    }
}

/// Track choices under which two shapes come closer than `space` in y.
fn conflicts(a: &Span, b: &Span, space: i64) -> Vec<Vec<(String, i64)>> {
    let options = |s: &Span| -> Vec<(Option<(String, i64)>, i64, i64)> {
        match s {
            Span::Fixed(y0, y1) => vec![(None, *y0, *y1)],
            Span::Track(net, spans) => spans.iter().map(|&(k, y0, y1)| (Some((net.clone(), k)), y0, y1)).collect(),
        }
    };
    let mut out = Vec::new();
    for (ta, a0, a1) in options(a) {
        for (tb, b0, b1) in options(b) {
            let gap = (b0 - a1).max(a0 - b1);
            if gap < space {
                out.push(ta.iter().chain(tb.iter()).cloned().collect());
            }
        }
    }
    out
}

pub fn build(t: &Template, network: &Network) -> Result<Model, String> {
    Builder::new(t, network).build()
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
        for rule in ["Gat.b", "Gat.d", "Cnt.b", "Cnt.c", "Cnt.e", "Cnt.f", "Act.b", "pSD.c", "M1.b", "M1.c1", "M1.d", "struct.gate_separation"] {
            assert!(groups.iter().any(|g| g == rule), "no group {}", rule);
        }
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

    #[test]
    fn a_window_too_narrow_for_the_device_is_refused() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let template = Template::load(&root.join("template.toml")).unwrap();
        let text = "kit = \"ihp-sg13g2\"\nnmos = \"n\"\npmos = \"p\"\nlength = 130\n[[cell]]\nname = \"W\"\nkind = \"logic\"\n\
                    inputs = [\"A\"]\noutput = \"Y\"\nset = \"A\"\ninverted = true\nnmos_width = 775\npmos_width = 1120\n";
        let library = Library::parse(text).unwrap();
        let network = Network::build(&library, &library.cells[0]).unwrap();
        let error = build(&template, &network).unwrap_err();
        assert!(error.contains("folding into fingers is not built yet"), "{}", error);
    }
}
