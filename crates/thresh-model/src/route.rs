use crate::place::{column_width, columns, joins_rail, name, Builder};
use crate::ir::{Lit, Var};
use thresh_cells::network::{Row, VDD, VSS};

/// Groups that only routing needs. The placement model is the full model without them.
pub const ROUTING_GROUPS: &[&str] = &[
    "route", "pin_access", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1",
    "M2.d",
];

/// A linear expression in grid units.
#[derive(Debug, Clone, Default)]
struct Lin {
    terms: Vec<(Var, i64)>,
    constant: i64,
}

impl Lin {
    fn fixed(c: i64) -> Lin {
        Lin { terms: vec![], constant: c }
    }

    fn of(terms: &[(Var, i64)], constant: i64) -> Lin {
        Lin { terms: terms.to_vec(), constant }
    }
}

/// One Metal1 rectangle. Its bottom is the least of `y_lo`, its top the greatest of `y_hi`.
#[derive(Debug, Clone)]
struct Shape {
    net: String,
    x_lo: (Var, i64),
    x_hi: (Var, i64),
    y_lo: Vec<Lin>,
    y_hi: Vec<Lin>,
    exists: Vec<Lit>,
    /// The gate line that a pad (no row) or a contact column (its row) belongs to.
    anchor: Option<(usize, Option<Row>)>,
}

/// Bounds of a shape's bottom and top over all values of its variables.
struct Reach {
    y_min: i64,
    y_max: i64,
    lo_max: i64,
    hi_min: i64,
}

impl<'a> Builder<'a> {
    fn range(&self, lin: &Lin) -> (i64, i64) {
        let mut lo = lin.constant;
        let mut hi = lin.constant;
        for &(v, c) in &lin.terms {
            let d = &self.m.vars[v.0];
            lo += (c * d.lo).min(c * d.hi);
            hi += (c * d.lo).max(c * d.hi);
        }
        (lo, hi)
    }

    fn reach(&self, s: &Shape) -> Reach {
        let lo: Vec<(i64, i64)> = s.y_lo.iter().map(|l| self.range(l)).collect();
        let hi: Vec<(i64, i64)> = s.y_hi.iter().map(|l| self.range(l)).collect();
        Reach {
            y_min: lo.iter().map(|r| r.0).min().unwrap(),
            lo_max: lo.iter().map(|r| r.1).min().unwrap(),
            y_max: hi.iter().map(|r| r.1).max().unwrap(),
            hi_min: hi.iter().map(|r| r.0).max().unwrap(),
        }
    }

    /// `upper` starts at least `space` above the top of `lower`.
    fn above(&mut self, group: &str, enforce: &[Lit], lower: &Shape, upper: &Shape, space: i64) {
        for top in &lower.y_hi {
            for bottom in &upper.y_lo {
                let mut terms = bottom.terms.clone();
                terms.extend(top.terms.iter().map(|&(v, c)| (v, -c)));
                self.m.at_least(group, enforce, &terms, space + top.constant - bottom.constant);
            }
        }
    }

    /// Metal1 track k spans pitch k +- half, in grid units.
    fn pitch_half(&self) -> (i64, i64) {
        (self.g(self.t.tracks.metal1_pitch), self.g(self.t.landing() / 2))
    }

    pub(crate) fn routing(&mut self) -> Result<(), String> {
        let site = self.g(self.t.site.width);
        let xmax = self.max_sites * site;
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let m1_b = self.g(self.t.rule("M1.b"));
        let width = self.var("width_sites");
        let (first, last) = (self.t.tracks.metal1_first, self.t.tracks.metal1_last);
        let (pitch, half) = self.pitch_half();
        let rail_half = self.g(self.t.rails.width / 2);
        let height = self.g(self.t.site.height);
        let min_length = self.g_up((self.t.rule("M1.d") + self.t.landing() - 1) / self.t.landing());

        // VIA1 AND METAL2 SIZES
        let via = self.m.int("via_size", 0, site);
        let m2_width = self.m.int("m2_width", 0, site);
        let v1_a = self.g(self.t.rule("V1.a"));
        self.m.linear("V1.a", &[], &[(via, 1)], v1_a, v1_a);
        self.m.at_most("V1.b", &[], &[(via, 1)], site - self.g(self.t.rule("V1.b")));
        self.m.at_least("M2.a", &[], &[(m2_width, 1)], self.g(self.t.rule("M2.a")));
        self.m.at_least("M2.c", &[], &[(m2_width, 1), (via, -1)], 2 * self.g(self.t.rule("M2.c")));
        self.m.at_most("M2.b", &[], &[(m2_width, 1)], site - self.g(self.t.rule("M2.b")));

        let nets: Vec<String> = self.network.nets().into_iter().filter(|n| n != VDD && n != VSS).collect();
        let mut shapes: Vec<Shape> = Vec::new();
        let mut length: Vec<(Var, i64)> = Vec::new();
        let mut metal2: Vec<(Var, i64)> = Vec::new();

        // TRUNKS: ONE OR TWO HORIZONTAL PIECES A NET, JOINED BY METAL2
        for net in &nets {
            let tag = name(net);
            let seg = if self.network.contact_free(net) { Some(self.m.bool(&format!("seg_{}", tag))) } else { None };
            let m2 = self.m.bool(&format!("m2_{}", tag));
            metal2.push((m2, 1));
            for piece in 0..2 {
                let prefix = if piece == 0 { "" } else { "2" };
                let lo = self.m.int(&format!("seg{}_lo_{}", prefix, tag), 0, xmax);
                let hi = self.m.int(&format!("seg{}_hi_{}", prefix, tag), 0, xmax);
                let k = self.m.int(&format!("trk{}_{}", prefix, tag), first, last);
                let present: Vec<Lit> = match (piece, seg) {
                    (0, Some(e)) => vec![e.lit()],
                    (0, None) => vec![],
                    _ => vec![m2.lit()],
                };
                self.m.at_least("route", &[], &[(hi, 1), (lo, -1)], 0);
                self.m.at_least("M1.d", &present, &[(hi, 1), (lo, -1)], min_length);
                self.m.at_least("M1.b", &present, &[(lo, 1)], m1_b / 2);
                self.m.at_most("M1.b", &present, &[(hi, 1), (width, -site)], -(m1_b / 2));
                let y_lo = vec![Lin::of(&[(k, pitch)], -half)];
                let y_hi = vec![Lin::of(&[(k, pitch)], half)];
                shapes.push(Shape { net: net.clone(), x_lo: (lo, 0), x_hi: (hi, 0), y_lo, y_hi, exists: present, anchor: None });
                length.push((lo, -1));
                length.push((hi, 1));
            }
            if let Some(e) = seg {
                self.m.or("route", &[m2.lit()], &[e.lit()]);
            }
            // The second piece lies above the first.
            let (k0, k1) = (self.var(&format!("trk_{}", tag)), self.var(&format!("trk2_{}", tag)));
            self.m.at_least("route", &[m2.lit()], &[(k1, 1), (k0, -1)], 1);
            let (m2_lo, m2_hi) = self.metal2(net, m2, via);
            length.push((m2_lo, -1));
            length.push((m2_hi, 1));
        }
        self.metal2_pairs(&nets, via);

        // PIN ACCESS FROM A METAL2 TRACK
        let pins: Vec<String> = nets.iter().filter(|n| self.network.is_pin(n)).cloned().collect();
        for pin in &pins {
            let tag = name(pin);
            let (lo, hi) = (self.var(&format!("seg_lo_{}", tag)), self.var(&format!("seg_hi_{}", tag)));
            let mut choice = Vec::new();
            let mut position = Vec::new();
            for j in 0..self.max_sites {
                let a = self.m.bool(&format!("access_{}_{}", tag, j));
                choice.push((a, 1));
                position.push((a, j));
                let x = 2 * self.g(self.t.m2_x(j)) - 2 * self.g(self.t.rule("V1.c1"));
                self.m.at_most("pin_access", &[a.lit()], &[(lo, 2), (via, 1)], x);
                let x = 2 * self.g(self.t.m2_x(j)) + 2 * self.g(self.t.rule("V1.c1"));
                self.m.at_least("pin_access", &[a.lit()], &[(hi, 2), (via, -1)], x);
                self.m.at_least("pin_access", &[a.lit()], &[(width, 1)], j + 1);
            }
            self.m.linear("pin_access", &[], &choice, 1, 1);

            // NO OTHER NET'S METAL2 ON THE ACCESS TRACK
            for other in nets.iter().filter(|n| *n != pin) {
                let (m2, track) = (self.var(&format!("m2_{}", name(other))), self.var(&format!("m2x_{}", name(other))));
                let below = self.m.bool(&format!("access_{}_left_{}", tag, name(other)));
                let above = self.m.bool(&format!("access_{}_right_{}", tag, name(other)));
                self.m.or("pin_access", &[m2.lit()], &[below.lit(), above.lit()]);
                let mut terms: Vec<(Var, i64)> = position.iter().map(|&(a, j)| (a, -j)).collect();
                terms.push((track, 1));
                self.m.at_most("pin_access", &[below.lit()], &terms, -1);
                self.m.at_least("pin_access", &[above.lit()], &terms, 1);
            }
        }
        for j in 0..self.max_sites {
            let users: Vec<(Var, i64)> = pins.iter().map(|n| (self.var(&format!("access_{}_{}", name(n), j)), 1)).collect();
            if users.len() > 1 {
                self.m.at_most("pin_access", &[], &users, 1);
            }
        }

        // STUBS FROM DIFFUSION CONTACTS
        let missing_contact = self.g(self.t.site.width);
        for (index, dev) in self.network.devices.clone().into_iter().enumerate() {
            let line = (0..self.lines.len()).find(|&l| self.lines[l].device(dev.row) == Some(index)).unwrap();
            for t in 0..2 {
                let net = dev.terminals[t].clone();
                let variants = columns(self.t, dev.row, column_width(self.network, dev.row, &net), joins_rail(&net, dev.row))?;
                let most = variants[0].contacts.len() as i64;
                let x = self.var(&format!("term_x_{}_{}", dev.name, t));
                let has = self.var(&format!("term_c_{}_{}", dev.name, t)).lit();
                self.m.at_least("M1.b", &[has], &[(x, 1)], m1_b / 2 + half_metal);
                self.m.at_most("M1.b", &[has], &[(x, 1), (width, -site)], -(m1_b / 2) - half_metal);

                // CONTACT COLUMN
                let mut one_hot = vec![(has.var, -1)];
                let (mut c_lo, mut c_hi) = (Vec::new(), Vec::new());
                for (v, col) in variants.iter().enumerate() {
                    let cv = self.m.bool(&format!("cv_{}_{}_{}", dev.name, t, v));
                    one_hot.push((cv, 1));
                    c_lo.push((cv, self.g(col.metal_lo)));
                    c_hi.push((cv, self.g(col.metal_hi)));
                    length.push((cv, missing_contact * (most - col.contacts.len() as i64)));
                }
                self.m.linear("route", &[], &one_hot, 0, 0);

                let (y_lo, y_hi) = if net == VSS {
                    (vec![Lin::fixed(-rail_half)], vec![Lin::of(&c_hi, 0)])
                } else if net == VDD {
                    (vec![Lin::of(&c_lo, 0)], vec![Lin::fixed(height + rail_half)])
                } else {
                    let mid = self.g(variants[0].metal_lo + variants[0].metal_hi) / 2;
                    let k = self.stub(&format!("{}_{}", dev.name, t), &net, x, has, mid, &mut length, None);
                    (vec![Lin::of(&c_lo, 0), Lin::of(&[(k, pitch)], -half)], vec![Lin::of(&c_hi, 0), Lin::of(&[(k, pitch)], half)])
                };
                let anchor = Some((line, Some(dev.row)));
                shapes.push(Shape { net, x_lo: (x, -half_metal), x_hi: (x, half_metal), y_lo, y_hi, exists: vec![has], anchor });
            }
        }
        self.shared_columns()?;

        // STUBS FROM GATE CONTACTS
        let endcap = self.g(self.t.rule("M1.c1"));
        let cont = self.g(self.t.gate_contact.cont);
        let gate_y = self.g(self.t.gate_contact_y());
        let (p0, p1) = (gate_y - endcap, gate_y + cont + endcap);
        let gate_track = self.t.tracks.gate_track;
        let (s0, s1) = (gate_track * pitch - half, gate_track * pitch + half);
        for (l, line) in self.lines.clone().iter().enumerate() {
            let pad = self.var(&format!("pad_x_{}", l));
            let always = self.m.bool(&format!("pad_{}", l));
            self.m.linear("route", &[], &[(always, 1)], 1, 1);
            // On the gate track the pad needs only the track's Metal1, with M1.c1 along it.
            let on_track = self.m.bool(&format!("stg_pad{}", l));
            let k = self.stub(&format!("pad{}", l), &line.gate, pad, always.lit(), (p0 + p1) / 2, &mut length, Some((on_track, half_metal + endcap)));
            self.m.linear("route", &[on_track.lit()], &[(k, 1)], gate_track, gate_track);
            shapes.push(Shape {
                net: line.gate.clone(),
                x_lo: (pad, -half_metal),
                x_hi: (pad, half_metal),
                y_lo: vec![Lin::of(&[(k, pitch)], -half), Lin::of(&[(on_track, s0 - p0)], p0)],
                y_hi: vec![Lin::of(&[(k, pitch)], half), Lin::of(&[(on_track, s1 - p1)], p1)],
                exists: vec![always.lit()],
                anchor: Some((l, None)),
            });
        }

        // METAL1 SPACING TO THE RAILS
        let rail_clear = m1_b + rail_half;
        for s in shapes.clone() {
            if s.net != VSS {
                for lin in &s.y_lo {
                    if self.range(lin).0 < rail_clear {
                        self.m.at_least("M1.b", &s.exists, &lin.terms, rail_clear - lin.constant);
                    }
                }
            }
            if s.net != VDD {
                for lin in &s.y_hi {
                    if self.range(lin).1 > height - rail_clear {
                        self.m.at_most("M1.b", &s.exists, &lin.terms, height - rail_clear - lin.constant);
                    }
                }
            }
        }

        // METAL1 SPACING BETWEEN NETS
        // Contact columns of one row stand a gate or an active break apart, whatever the routing.
        let half_cont = self.t.rule("Cnt.a") / 2;
        let column_pitch = (self.network.devices[0].length + 2 * (self.t.rule("Cnt.f") + half_cont))
            .min(self.t.rule("Act.b") + 2 * (self.t.rule("Cnt.c") + half_cont));
        let columns_apart = self.g(column_pitch) >= 2 * half_metal + m1_b;
        let reach: Vec<Reach> = shapes.iter().map(|s| self.reach(s)).collect();
        let mut pair = 0;
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let (a, b) = (&shapes[i], &shapes[j]);
                let (ra, rb) = (&reach[i], &reach[j]);
                if a.net == b.net || ra.y_max + m1_b <= rb.y_min || rb.y_max + m1_b <= ra.y_min {
                    continue;
                }
                match (a.anchor, b.anchor) {
                    (Some((_, Some(row_a))), Some((_, Some(row_b)))) if row_a == row_b && columns_apart => continue,
                    (Some((l, None)), Some((k, None))) => {
                        // Pads lie in the order of their lines.
                        let before = self.left(l, k);
                        self.m.at_least("M1.b", &[before], &[(b.x_lo.0, 1), (a.x_hi.0, -1)], m1_b + a.x_hi.1 - b.x_lo.1);
                        self.m.at_least("M1.b", &[before.not()], &[(a.x_lo.0, 1), (b.x_hi.0, -1)], m1_b + b.x_hi.1 - a.x_lo.1);
                        continue;
                    }
                    _ => {}
                }
                pair += 1;
                let cond: Vec<Lit> = a.exists.iter().chain(b.exists.iter()).copied().collect();
                let lines = self.line_order(a, b);
                let mut ways = Vec::new();
                for (first, second, r1, r2, tag) in [(a, b, ra, rb, "ab"), (b, a, rb, ra, "ba")] {
                    let left = self.m.bool(&format!("m1_{}_x{}", pair, tag));
                    let mut when = cond.clone();
                    when.push(left.lit());
                    self.m.at_least("M1.b", &when, &[(second.x_lo.0, 1), (first.x_hi.0, -1)], m1_b + first.x_hi.1 - second.x_lo.1);
                    ways.push(left.lit());
                    // Shapes of two lines lie in the order of their lines.
                    if let Some(before) = lines {
                        let before = if tag == "ab" { before } else { before.not() };
                        self.m.or("route", &[left.lit()], &[before]);
                    }
                    // Below, where some choice allows it.
                    if r1.hi_min + m1_b <= r2.lo_max {
                        let below = self.m.bool(&format!("m1_{}_y{}", pair, tag));
                        let mut when = cond.clone();
                        when.push(below.lit());
                        self.above("M1.b", &when, first, second, m1_b);
                        ways.push(below.lit());
                    }
                }
                self.m.or("M1.b", &cond, &ways);
            }
        }

        // OBJECTIVE: SITES, THEN METAL2 SEGMENTS, THEN WIRE LENGTH AND CONTACTS LEFT OUT
        let mut bound = 0;
        for (v, c) in &length {
            let def = &self.m.vars[v.0];
            bound += (c * def.hi).max(c * def.lo).abs();
        }
        let m2_weight = bound + 1;
        let width_weight = m2_weight * (metal2.len() as i64 + 1);
        let mut objective = vec![(width, width_weight)];
        objective.extend(metal2.iter().map(|&(v, _)| (v, m2_weight)));
        objective.extend(length);
        self.m.objective = objective;
        Ok(())
    }

    /// left(a's line, b's line) where every placement puts the two shapes in the order of their
    /// lines: pads, a pad and a column of a row that the pad's line has a device in, and two
    /// columns of one row.
    fn line_order(&self, a: &Shape, b: &Shape) -> Option<Lit> {
        let ((l, ra), (k, rb)) = (a.anchor?, b.anchor?);
        if l == k {
            return None;
        }
        let ordered = match (ra, rb) {
            (None, None) => true,
            (None, Some(row)) => self.lines[l].device(row).is_some(),
            (Some(row), None) => self.lines[k].device(row).is_some(),
            (Some(x), Some(y)) => x == y,
        };
        ordered.then(|| self.left(l, k))
    }

    /// A vertical Metal1 stub from a contact at x to the track of one of its net's two pieces.
    /// Returns the track variable; `mid` is the contact's centre, for the length term.
    #[allow(clippy::too_many_arguments)]
    fn stub(&mut self, stub: &str, net: &str, x: Var, has: Lit, mid: i64, length: &mut Vec<(Var, i64)>, gate: Option<(Var, i64)>) -> Var {
        let tag = name(net);
        let (first, last) = (self.t.tracks.metal1_first, self.t.tracks.metal1_last);
        let (pitch, _) = self.pitch_half();
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let k = self.m.int(&format!("stk_{}", stub), first, last);
        let upper = self.m.bool(&format!("stp_{}", stub));
        let m2 = self.var(&format!("m2_{}", tag));
        self.m.or("route", &[upper.lit()], &[m2.lit()]);
        // A net that may go without Metal1 still needs its first piece once a contact reaches it.
        if let Some(seg) = self.m.var(&format!("seg_{}", tag)) {
            self.m.or("route", &[has], &[seg.lit()]);
        }

        // LENGTH FROM THE CONTACT TO THE TRACK
        let extra = self.m.int(&format!("stl_{}", stub), 0, self.g(self.t.site.height));
        self.m.at_least("route", &[has], &[(extra, 1), (k, -pitch)], -mid);
        self.m.at_least("route", &[has], &[(extra, 1), (k, pitch)], mid);
        length.push((extra, 1));

        for (piece, on) in [("", upper.lit().not()), ("2", upper.lit())] {
            let track = self.var(&format!("trk{}_{}", piece, tag));
            let seg_lo = self.var(&format!("seg{}_lo_{}", piece, tag));
            let seg_hi = self.var(&format!("seg{}_hi_{}", piece, tag));
            let when = [has, on];
            self.m.linear("route", &when, &[(k, 1), (track, -1)], 0, 0);
            self.m.at_most("route", &when, &[(seg_lo, 1), (x, -1)], -half_metal);
            self.m.at_least("route", &when, &[(seg_hi, 1), (x, -1)], half_metal);
            if let Some((on_track, reach)) = gate {
                let when = [has, on, on_track.lit()];
                self.m.at_most("M1.c1", &when, &[(seg_lo, 1), (x, -1)], -reach);
                self.m.at_least("M1.c1", &when, &[(seg_hi, 1), (x, -1)], reach);
            }
        }
        k
    }

    /// Two terminals that share a contacted diffusion take the same contact column. The right
    /// column's variant of the last device in a row is carried across empty slots like its x.
    fn shared_columns(&mut self) -> Result<(), String> {
        let slots = self.slots();
        for row in [Row::N, Row::P] {
            let tag = format!("{:?}", row);
            let members = self.row_lines(row);
            if members.is_empty() {
                continue;
            }
            let variants = |s: &Self, device: usize, term: usize| -> Result<Vec<Option<crate::ir::Var>>, String> {
                let dev = &s.network.devices[device];
                let net = &dev.terminals[term];
                let count = columns(s.t, row, column_width(s.network, row, net), joins_rail(net, row))?.len();
                Ok((0..3).map(|v| (v < count).then(|| s.var(&format!("cv_{}_{}_{}", dev.name, term, v)))).collect())
            };
            for s in 0..slots {
                let carried: Vec<crate::ir::Var> = (0..3).map(|v| self.m.bool(&format!("ccv_{}_{}_{}", tag, s, v))).collect();
                let present = self.var(&format!("in_{}_{}", tag, s)).lit();
                for &l in &members {
                    let d = self.lines[l].device(row).unwrap();
                    let flip = self.var(&format!("flip_{}", self.network.devices[d].name)).lit();
                    let here = self.at(l, s);
                    for (when, term) in [(flip.not(), 1), (flip, 0)] {
                        for (v, own) in variants(self, d, term)?.into_iter().enumerate() {
                            match own {
                                Some(own) => self.m.linear("route", &[here, when], &[(carried[v], 1), (own, -1)], 0, 0),
                                None => self.m.linear("route", &[here, when], &[(carried[v], 1)], 0, 0),
                            }
                        }
                    }
                }
                if s > 0 {
                    for v in 0..3 {
                        let then = self.var(&format!("ccv_{}_{}_{}", tag, s - 1, v));
                        self.m.linear("route", &[present.not()], &[(carried[v], 1), (then, -1)], 0, 0);
                    }
                }
                if s + 1 == slots {
                    continue;
                }
                let shc = self.var(&format!("shc_{}_{}", tag, s)).lit();
                for &k in &members {
                    let d = self.lines[k].device(row).unwrap();
                    let flip = self.var(&format!("flip_{}", self.network.devices[d].name)).lit();
                    let next = self.at(k, s + 1);
                    for (when, term) in [(flip.not(), 0), (flip, 1)] {
                        for (v, own) in variants(self, d, term)?.into_iter().enumerate() {
                            match own {
                                Some(own) => self.m.linear("route", &[next, when, shc], &[(carried[v], 1), (own, -1)], 0, 0),
                                None => self.m.linear("route", &[next, when, shc], &[(carried[v], 1)], 0, 0),
                            }
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// A vertical Metal2 segment on one Metal2 track with a Via1 on each piece.
    fn metal2(&mut self, net: &str, m2: Var, via: Var) -> (Var, Var) {
        let tag = name(net);
        let ymax = self.g(self.t.site.height);
        let width = self.var("width_sites");
        let (pitch, half) = self.pitch_half();
        let m2_lo = self.m.int(&format!("m2_lo_{}", tag), 0, ymax);
        let m2_hi = self.m.int(&format!("m2_hi_{}", tag), 0, ymax);
        let track = self.m.int(&format!("m2x_{}", tag), 0, self.max_sites - 1);
        self.m.at_most("route", &[m2.lit()], &[(track, 1), (width, -1)], -1);
        let (x0, step) = (self.g(self.t.m2_x(0)), self.g(self.t.tracks.metal2_pitch));

        let v1_c = self.g(self.t.rule("V1.c"));
        let v1_c1 = self.g(self.t.rule("V1.c1"));
        let m2_c1 = self.g(self.t.rule("M2.c1"));
        for (piece, prefix) in [(0, ""), (1, "2")] {
            let via_y = self.m.int(&format!("via_y_{}_{}", tag, piece), 0, ymax);
            let lo = self.var(&format!("seg{}_lo_{}", prefix, tag));
            let hi = self.var(&format!("seg{}_hi_{}", prefix, tag));
            let k = self.var(&format!("trk{}_{}", prefix, tag));

            // ENDCAPS ALONG THE PIECE, ENCLOSURE ACROSS IT
            self.m.at_most("V1.c1", &[m2.lit()], &[(lo, 2), (via, 1), (track, -2 * step)], 2 * x0 - 2 * v1_c1);
            self.m.at_least("V1.c1", &[m2.lit()], &[(hi, 2), (via, -1), (track, -2 * step)], 2 * x0 + 2 * v1_c1);
            self.m.at_least("V1.c", &[m2.lit()], &[(via_y, 1), (k, -pitch)], -half + v1_c);
            self.m.at_most("V1.c", &[m2.lit()], &[(via_y, 1), (via, 1), (k, -pitch)], half - v1_c);

            // METAL2 AROUND THE VIA
            self.m.at_most("M2.c1", &[m2.lit()], &[(m2_lo, 1), (via_y, -1)], -m2_c1);
            self.m.at_least("M2.c1", &[m2.lit()], &[(m2_hi, 1), (via_y, -1), (via, -1)], m2_c1);
        }
        let (v0, v1) = (self.var(&format!("via_y_{}_0", tag)), self.var(&format!("via_y_{}_1", tag)));
        self.m.at_least("V1.b", &[m2.lit()], &[(v1, 1), (v0, -1), (via, -1)], self.g(self.t.rule("V1.b")));
        let area = (self.t.rule("M2.d") + self.t.rule("M2.a") - 1) / self.t.rule("M2.a");
        self.m.at_least("M2.d", &[m2.lit()], &[(m2_hi, 1), (m2_lo, -1)], self.g_up(area));
        let edge = self.g(self.t.rule("M2.b")) / 2;
        self.m.at_least("M2.b", &[m2.lit()], &[(m2_lo, 1)], edge);
        self.m.at_most("M2.b", &[m2.lit()], &[(m2_hi, 1)], ymax - edge);
        (m2_lo, m2_hi)
    }

    /// Metal2 of two nets on one track keeps M2.b, and their vias V1.b, in y.
    fn metal2_pairs(&mut self, nets: &[String], via: Var) {
        let m2_b = self.g(self.t.rule("M2.b"));
        let v1_b = self.g(self.t.rule("V1.b"));
        for a in 0..nets.len() {
            for b in a + 1..nets.len() {
                let (ta, tb) = (name(&nets[a]), name(&nets[b]));
                let both = [self.var(&format!("m2_{}", ta)).lit(), self.var(&format!("m2_{}", tb)).lit()];
                let mut ways = Vec::new();
                for (lower, upper) in [(&ta, &tb), (&tb, &ta)] {
                    let left = self.m.bool(&format!("m2_{}_left_{}", lower, upper));
                    let (xl, xu) = (self.var(&format!("m2x_{}", lower)), self.var(&format!("m2x_{}", upper)));
                    self.m.at_least("M2.b", &[left.lit()], &[(xu, 1), (xl, -1)], 1);
                    let below = self.m.bool(&format!("m2_{}_below_{}", lower, upper));
                    let (lo, hi) = (self.var(&format!("m2_lo_{}", upper)), self.var(&format!("m2_hi_{}", lower)));
                    self.m.at_least("M2.b", &[below.lit()], &[(lo, 1), (hi, -1)], m2_b);
                    for p in 0..2 {
                        for q in 0..2 {
                            let low = self.var(&format!("via_y_{}_{}", lower, p));
                            let up = self.var(&format!("via_y_{}_{}", upper, q));
                            self.m.at_least("V1.b", &[below.lit()], &[(up, 1), (low, -1), (via, -1)], v1_b);
                        }
                    }
                    ways.extend([left.lit(), below.lit()]);
                }
                self.m.or("M2.b", &both, &ways);
            }
        }
    }
}
