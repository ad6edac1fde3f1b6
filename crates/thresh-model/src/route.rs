use crate::place::{column_width, columns, joins_rail, name, Builder};
use crate::ir::{Lit, Var};
use thresh_cells::network::{Row, VDD, VSS};

/// Groups that only routing needs. The placement model is the full model without them.
pub const ROUTING_GROUPS: &[&str] = &[
    "route", "tree", "useful", "cut", "pin_access", "M1.b", "M1.b.column", "M1.b.pad", "M1.c1", "M1.d", "V1.a", "V1.b",
    "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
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

/// A contact column or gate pad and the shape variants of its Metal1.
struct Terminal {
    net: String,
    x: Var,
    has: Lit,
    /// Metal1 of each shape variant in y, with the literal that chooses it.
    parts: Vec<(Lit, i64, i64)>,
    /// The stub whose one-hot track literals reach a piece, for a signal net.
    stub: Option<String>,
    /// The group of the tracks it takes: `M1.b.column` or `M1.b.pad`.
    takes: &'static str,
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
        self.sizes()?;
        let nets: Vec<String> = self.network.nets().into_iter().filter(|n| n != VDD && n != VSS).collect();
        let mut shapes: Vec<Shape> = Vec::new();
        let mut length: Vec<(Var, i64)> = Vec::new();
        let mut metal2: Vec<Var> = Vec::new();
        let mut terminals: Vec<Terminal> = Vec::new();
        for net in &nets {
            self.pieces(net, &mut length, &mut metal2);
        }
        self.metal2_spacing(&nets);
        self.pin_access(&nets);
        self.diffusion_stubs(&mut shapes, &mut length, &mut terminals)?;
        self.shared_columns()?;
        self.gate_stubs(&mut shapes, &mut length, &mut terminals);
        for net in &nets {
            self.tree(net);
        }
        let takes = self.takes(&terminals);
        self.piece_spacing(&nets, &terminals, &takes);
        self.cut(&nets, &terminals, &takes);
        self.metal1_spacing(&shapes);
        self.objective(length, metal2);
        Ok(())
    }

    fn tracks(&self) -> std::ops::RangeInclusive<i64> {
        self.t.tracks.metal1_first..=self.t.tracks.metal1_last
    }

    /// Metal2 rows whose narrowest piece keeps the rail margin.
    fn rows(&self) -> Vec<i64> {
        let narrowest = self.t.rule("M2.a").max(self.t.rule("V1.a") + 2 * self.t.rule("M2.c"));
        let (height, margin) = (self.t.site.height, self.t.metal2.rail_margin);
        self.tracks().filter(|&k| 2 * self.t.track_y(k) - narrowest >= 2 * margin && 2 * self.t.track_y(k) + narrowest <= 2 * (height - margin)).collect()
    }

    /// Rows on which a Via1 of a vertical keeps its Metal2 endcap within the rail margin.
    fn via_rows(&self) -> Vec<i64> {
        let reach = self.t.rule("V1.a") / 2 + self.t.rule("M2.c1");
        let (height, margin) = (self.t.site.height, self.t.metal2.rail_margin);
        self.tracks().filter(|&k| self.t.track_y(k) - reach >= margin && self.t.track_y(k) + reach <= height - margin).collect()
    }

    fn m2_track_x(&self, j: i64) -> i64 {
        self.g(self.t.m2_x(j))
    }

    /// Via1 and Metal2 widths, and the spacings that follow from the track pitches alone.
    fn sizes(&mut self) -> Result<(), String> {
        let site = self.g(self.t.site.width);
        let (pitch, half) = self.pitch_half();
        let via = self.m.int("via_size", 0, site);
        let w = self.m.int("m2_width", 0, site);
        let v1_a = self.g(self.t.rule("V1.a"));
        let v1_b = self.g(self.t.rule("V1.b"));
        let m2_b = self.g(self.t.rule("M2.b"));
        self.m.linear("V1.a", &[], &[(via, 1)], v1_a, v1_a);
        self.m.at_most("V1.b", &[], &[(via, 1)], site - v1_b);
        self.m.at_most("V1.b", &[], &[(via, 1)], pitch - v1_b);
        self.m.at_most("V1.c", &[], &[(via, 1)], 2 * half - 2 * self.g(self.t.rule("V1.c")));
        self.m.at_least("M2.a", &[], &[(w, 1)], self.g(self.t.rule("M2.a")));
        self.m.at_least("M2.c", &[], &[(w, 1), (via, -1)], 2 * self.g(self.t.rule("M2.c")));
        self.m.at_most("M2.b", &[], &[(w, 1)], site - m2_b);
        if !self.rows_overlap() {
            self.m.at_most("M2.b", &[], &[(w, 1)], pitch - m2_b);
        }

        // Via1 of two nets on one row or track lie inside Metal2 that keeps M2.b, with an endcap on one side.
        let apart = self.t.rule("M2.b") + self.t.rule("M2.c") + self.t.rule("M2.c1");
        if apart < self.t.rule("V1.b") {
            return Err(format!("{}: Metal2 of two nets keeps their Via1 only {} nm apart, under V1.b", self.network.cell, apart));
        }
        Ok(())
    }

    /// The narrowest Metal2 leaves less than M2.b between neighbouring rows, so pieces on them need it in x.
    fn rows_overlap(&self) -> bool {
        let narrowest = self.t.rule("M2.a").max(self.t.rule("V1.a") + 2 * self.t.rule("M2.c"));
        self.t.tracks.metal1_pitch - narrowest < self.t.rule("M2.b")
    }

    /// A net's Metal1 piece on each track, Metal2 piece on each row with its Via1 to the Metal1
    /// below, and vertical Metal2 on each Metal2 track with Via1 and crossings on each row.
    fn pieces(&mut self, net: &str, length: &mut Vec<(Var, i64)>, metal2: &mut Vec<Var>) {
        let tag = name(net);
        let site = self.g(self.t.site.width);
        let xmax = self.max_sites * site;
        let height = self.g(self.t.site.height);
        let width = self.var("width_sites");
        let (pitch, half) = self.pitch_half();
        let m1_b = self.g(self.t.rule("M1.b"));
        let m2_b = self.g(self.t.rule("M2.b"));
        let margin = self.g(self.t.metal2.rail_margin);
        let min_m1 = self.g_up((self.t.rule("M1.d") + self.t.landing() - 1) / self.t.landing());
        let min_m2 = self.g_up((self.t.rule("M2.d") + self.t.rule("M2.a") - 1) / self.t.rule("M2.a"));
        let v1_c1 = self.g(self.t.rule("V1.c1"));
        let m2_c1 = self.g(self.t.rule("M2.c1"));
        let (via, w) = (self.var("via_size"), self.var("m2_width"));

        // METAL1 PIECES
        for k in self.tracks() {
            let e = self.m.bool(&format!("m1_{}_{}", tag, k));
            let lo = self.m.int(&format!("m1_lo_{}_{}", tag, k), 0, xmax);
            let hi = self.m.int(&format!("m1_hi_{}_{}", tag, k), 0, xmax);
            self.m.at_least("route", &[], &[(hi, 1), (lo, -1)], 0);
            self.m.linear("useful", &[e.lit().not()], &[(hi, 1)], 0, 0);
            self.m.at_least("M1.d", &[e.lit()], &[(hi, 1), (lo, -1)], min_m1);
            self.m.at_least("M1.b", &[e.lit()], &[(lo, 1)], m1_b / 2);
            self.m.at_most("M1.b", &[e.lit()], &[(hi, 1), (width, -site)], -(m1_b / 2));
            let rail_clear = m1_b + self.g(self.t.rails.width / 2);
            if k * pitch - half < rail_clear || k * pitch + half > height - rail_clear {
                self.m.or("M1.b", &[], &[e.lit().not()]);
            }
            length.push((lo, -1));
            length.push((hi, 1));
        }

        // METAL2 ROWS
        for k in self.rows() {
            let e = self.m.bool(&format!("m2r_{}_{}", tag, k));
            let lo = self.m.int(&format!("m2r_lo_{}_{}", tag, k), 0, xmax);
            let hi = self.m.int(&format!("m2r_hi_{}_{}", tag, k), 0, xmax);
            let on = [e.lit()];
            self.m.at_least("route", &[], &[(hi, 1), (lo, -1)], 0);
            self.m.linear("useful", &[e.lit().not()], &[(hi, 1)], 0, 0);
            self.m.at_least("M2.d", &on, &[(hi, 1), (lo, -1)], min_m2);
            self.m.at_least("M2.b", &on, &[(lo, 2)], m2_b);
            self.m.at_most("M2.b", &on, &[(hi, 2), (width, -2 * site)], -m2_b);
            self.m.at_most("M2.b", &on, &[(w, 1)], 2 * k * pitch - 2 * margin);
            self.m.at_most("M2.b", &on, &[(w, 1)], 2 * (height - margin) - 2 * k * pitch);
            metal2.push(e);
            length.push((lo, -1));
            length.push((hi, 1));

            let v = self.m.bool(&format!("v1r_{}_{}", tag, k));
            let x = self.m.int(&format!("v1r_x_{}_{}", tag, k), 0, xmax);
            self.m.linear("useful", &[v.lit().not()], &[(x, 1)], 0, 0);
            let (m1, m1_lo, m1_hi) = self.piece("m1", &tag, k);
            self.m.or("route", &[v.lit()], &[m1.lit()]);
            self.m.or("route", &[v.lit()], &[e.lit()]);
            self.m.at_most("V1.c1", &[v.lit()], &[(m1_lo, 1), (x, -1)], -v1_c1);
            self.m.at_least("V1.c1", &[v.lit()], &[(m1_hi, 1), (x, -1), (via, -1)], v1_c1);
            self.m.at_most("M2.c1", &[v.lit()], &[(lo, 1), (x, -1)], -m2_c1);
            self.m.at_least("M2.c1", &[v.lit()], &[(hi, 1), (x, -1), (via, -1)], m2_c1);
        }

        // VERTICAL METAL2
        for j in 0..self.max_sites {
            let e = self.m.bool(&format!("m2v_{}_{}", tag, j));
            let lo = self.m.int(&format!("m2v_lo_{}_{}", tag, j), 0, height);
            let hi = self.m.int(&format!("m2v_hi_{}_{}", tag, j), 0, height);
            let on = [e.lit()];
            self.m.at_least("route", &[], &[(hi, 1), (lo, -1)], 0);
            self.m.linear("useful", &[e.lit().not()], &[(hi, 1)], 0, 0);
            self.m.at_least("route", &on, &[(width, 1)], j + 1);
            self.m.at_least("M2.d", &on, &[(hi, 1), (lo, -1)], min_m2);
            self.m.at_least("M2.b", &on, &[(lo, 1)], margin);
            self.m.at_most("M2.b", &on, &[(hi, 1)], height - margin);
            metal2.push(e);
            length.push((lo, -1));
            length.push((hi, 1));

            let x = self.m2_track_x(j);
            for k in self.via_rows() {
                let y = k * pitch;
                let v = self.m.bool(&format!("v1v_{}_{}_{}", tag, k, j));
                let (m1, m1_lo, m1_hi) = self.piece("m1", &tag, k);
                self.m.or("route", &[v.lit()], &[m1.lit()]);
                self.m.or("route", &[v.lit()], &[e.lit()]);
                self.m.at_most("V1.c1", &[v.lit()], &[(m1_lo, 2), (via, 1)], 2 * x - 2 * v1_c1);
                self.m.at_least("V1.c1", &[v.lit()], &[(m1_hi, 2), (via, -1)], 2 * x + 2 * v1_c1);
                self.m.at_most("M2.c1", &[v.lit()], &[(lo, 2), (via, 1)], 2 * y - 2 * m2_c1);
                self.m.at_least("M2.c1", &[v.lit()], &[(hi, 2), (via, -1)], 2 * y + 2 * m2_c1);
                // One net's Via1 on a row piece and on a vertical of the same row would be too close.
                if let Some(row_via) = self.m.var(&format!("v1r_{}_{}", tag, k)) {
                    self.m.or("V1.b", &[row_via.lit()], &[v.lit().not()]);
                }
            }
            for k in self.rows() {
                let y = k * pitch;
                let cross = self.m.bool(&format!("x2_{}_{}_{}", tag, k, j));
                let (row, row_lo, row_hi) = self.piece("m2r", &tag, k);
                self.m.or("route", &[cross.lit()], &[row.lit()]);
                self.m.or("route", &[cross.lit()], &[e.lit()]);
                self.m.at_most("route", &[cross.lit()], &[(row_lo, 2), (w, 1)], 2 * x);
                self.m.at_least("route", &[cross.lit()], &[(row_hi, 2), (w, -1)], 2 * x);
                self.m.at_most("route", &[cross.lit()], &[(lo, 2), (w, 1)], 2 * y);
                self.m.at_least("route", &[cross.lit()], &[(hi, 2), (w, -1)], 2 * y);
            }
        }

        // ROW PIECES CLEAR OF EACH TRACK, VERTICALS CLEAR OF EACH ROW
        let rows = self.rows();
        for (r, &k) in rows.iter().enumerate() {
            let y = k * pitch;
            for j in 0..self.max_sites {
                let x = self.m2_track_x(j);
                let (_, row_lo, row_hi) = self.piece("m2r", &tag, k);
                let left = self.m.bool(&format!("m2r_l_{}_{}_{}", tag, k, j));
                let right = self.m.bool(&format!("m2r_r_{}_{}_{}", tag, k, j));
                self.m.at_most("M2.b", &[left.lit()], &[(row_hi, 2), (w, 1)], 2 * x - 2 * m2_b);
                self.m.at_least("M2.b", &[right.lit()], &[(row_lo, 2), (w, -1)], 2 * x + 2 * m2_b);
                if j > 0 {
                    let before = self.var(&format!("m2r_l_{}_{}_{}", tag, k, j - 1));
                    self.m.or("route", &[before.lit()], &[left.lit()]);
                    let then = self.var(&format!("m2r_r_{}_{}_{}", tag, k, j - 1));
                    self.m.or("route", &[right.lit()], &[then.lit()]);
                }

                let (_, v_lo, v_hi) = self.piece("m2v", &tag, j);
                let below = self.m.bool(&format!("m2v_b_{}_{}_{}", tag, j, k));
                let above = self.m.bool(&format!("m2v_a_{}_{}_{}", tag, j, k));
                self.m.at_most("M2.b", &[below.lit()], &[(v_hi, 2), (w, 1)], 2 * y - 2 * m2_b);
                self.m.at_least("M2.b", &[above.lit()], &[(v_lo, 2), (w, -1)], 2 * y + 2 * m2_b);
                if r > 0 {
                    let under = self.var(&format!("m2v_b_{}_{}_{}", tag, j, rows[r - 1]));
                    self.m.or("route", &[under.lit()], &[below.lit()]);
                    let over = self.var(&format!("m2v_a_{}_{}_{}", tag, j, rows[r - 1]));
                    self.m.or("route", &[above.lit()], &[over.lit()]);
                }
            }
        }
    }

    /// Presence, low and high end of a net's piece: `m1` or `m2r` on a track or row, `m2v` on a Metal2 track.
    fn piece(&self, kind: &str, tag: &str, index: i64) -> (Var, Var, Var) {
        (
            self.var(&format!("{}_{}_{}", kind, tag, index)),
            self.var(&format!("{}_lo_{}_{}", kind, tag, index)),
            self.var(&format!("{}_hi_{}_{}", kind, tag, index)),
        )
    }

    /// M2.b between every two Metal2 shapes that do not touch, and no crossing between nets.
    fn metal2_spacing(&mut self, nets: &[String]) {
        let m2_b = self.g(self.t.rule("M2.b"));
        let tags: Vec<String> = nets.iter().map(|n| name(n)).collect();

        // VERTICALS AGAINST ROW PIECES
        for a in &tags {
            for b in &tags {
                for j in 0..self.max_sites {
                    for k in self.rows() {
                        let both = [self.var(&format!("m2v_{}_{}", a, j)).lit(), self.var(&format!("m2r_{}_{}", b, k)).lit()];
                        let mut ways = vec![
                            self.var(&format!("m2r_l_{}_{}_{}", b, k, j)).lit(),
                            self.var(&format!("m2r_r_{}_{}_{}", b, k, j)).lit(),
                            self.var(&format!("m2v_b_{}_{}_{}", a, j, k)).lit(),
                            self.var(&format!("m2v_a_{}_{}_{}", a, j, k)).lit(),
                        ];
                        if a == b {
                            ways.push(self.var(&format!("x2_{}_{}_{}", a, k, j)).lit());
                        }
                        self.m.or("M2.b", &both, &ways);
                    }
                }
            }
        }

        for (i, a) in tags.iter().enumerate() {
            for b in &tags[i + 1..] {
                // VERTICALS ON ONE TRACK
                for j in 0..self.max_sites {
                    let (ea, lo_a, hi_a) = self.piece("m2v", a, j);
                    let (eb, lo_b, hi_b) = self.piece("m2v", b, j);
                    let under = self.m.bool(&format!("m2v_{}_under_{}_{}", a, b, j));
                    let over = self.m.bool(&format!("m2v_{}_over_{}_{}", a, b, j));
                    self.m.at_least("M2.b", &[under.lit()], &[(lo_b, 1), (hi_a, -1)], m2_b);
                    self.m.at_least("M2.b", &[over.lit()], &[(lo_a, 1), (hi_b, -1)], m2_b);
                    self.m.or("M2.b", &[ea.lit(), eb.lit()], &[under.lit(), over.lit()]);
                }
                // PIECES ON ONE ROW
                for k in self.rows() {
                    self.apart_in_x(a, k, b, k, None);
                }
            }
        }

        // PIECES ON NEIGHBOURING ROWS
        if self.rows_overlap() {
            for a in &tags {
                for b in &tags {
                    for pair in self.rows().windows(2) {
                        if pair[1] == pair[0] + 1 {
                            self.apart_in_x(a, pair[0], b, pair[1], Some("n"));
                        }
                    }
                }
            }
        }
    }

    /// Row pieces (a, k) and (b, l) keep M2.b in x where both exist.
    fn apart_in_x(&mut self, a: &str, k: i64, b: &str, l: i64, tag: Option<&str>) {
        let m2_b = self.g(self.t.rule("M2.b"));
        let (ea, lo_a, hi_a) = self.piece("m2r", a, k);
        let (eb, lo_b, hi_b) = self.piece("m2r", b, l);
        let tag = tag.unwrap_or("");
        let first = self.m.bool(&format!("m2r_{}_{}_left{}_{}_{}", a, k, tag, b, l));
        let second = self.m.bool(&format!("m2r_{}_{}_right{}_{}_{}", a, k, tag, b, l));
        self.m.at_least("M2.b", &[first.lit()], &[(lo_b, 1), (hi_a, -1)], m2_b);
        self.m.at_least("M2.b", &[second.lit()], &[(lo_a, 1), (hi_b, -1)], m2_b);
        self.m.or("M2.b", &[ea.lit(), eb.lit()], &[first.lit(), second.lit()]);
    }

    /// Each pin is reached by the router on one Metal2 track through a Via1 on one of its Metal1
    /// pieces. Other nets keep their Metal2 M2.b from a wire on that track over the whole height.
    fn pin_access(&mut self, nets: &[String]) {
        let width = self.var("width_sites");
        let via = self.var("via_size");
        let v1_c1 = self.g(self.t.rule("V1.c1"));
        let pins: Vec<String> = nets.iter().filter(|n| self.network.is_pin(n)).cloned().collect();
        for pin in &pins {
            let tag = name(pin);
            let mut choice = Vec::new();
            for j in 0..self.max_sites {
                let a = self.m.bool(&format!("access_{}_{}", tag, j));
                choice.push((a, 1));
                self.m.at_least("pin_access", &[a.lit()], &[(width, 1)], j + 1);
                let x = self.m2_track_x(j);
                // The router's Via1 keeps its Metal2 endcap within the rail margin, as the cell's own do.
                let mut ways = Vec::new();
                for k in self.via_rows() {
                    let on = self.m.bool(&format!("acc_{}_{}_{}", tag, k, j));
                    let (m1, lo, hi) = self.piece("m1", &tag, k);
                    self.m.or("pin_access", &[on.lit()], &[m1.lit()]);
                    self.m.or("pin_access", &[on.lit()], &[a.lit()]);
                    self.m.at_most("pin_access", &[on.lit()], &[(lo, 2), (via, 1)], 2 * x - 2 * v1_c1);
                    self.m.at_least("pin_access", &[on.lit()], &[(hi, 2), (via, -1)], 2 * x + 2 * v1_c1);
                    ways.push(on.lit());
                }
                // The router may also land on the pin's own vertical Metal2 on the access track.
                ways.push(self.var(&format!("m2v_{}_{}", tag, j)).lit());
                self.m.or("pin_access", &[a.lit()], &ways);

                // OTHER NETS OFF THE ACCESS TRACK
                for other in nets.iter().filter(|n| *n != pin) {
                    let other = name(other);
                    let vertical = self.var(&format!("m2v_{}_{}", other, j));
                    self.m.or("pin_access", &[a.lit()], &[vertical.lit().not()]);
                    for k in self.rows() {
                        let row = self.var(&format!("m2r_{}_{}", other, k));
                        let left = self.var(&format!("m2r_l_{}_{}_{}", other, k, j));
                        let right = self.var(&format!("m2r_r_{}_{}_{}", other, k, j));
                        self.m.or("pin_access", &[a.lit(), row.lit()], &[left.lit(), right.lit()]);
                    }
                }
            }
            self.m.linear("pin_access", &[], &choice, 1, 1);
        }
        for j in 0..self.max_sites {
            let users: Vec<(Var, i64)> = pins.iter().map(|n| (self.var(&format!("access_{}_{}", name(n), j)), 1)).collect();
            if users.len() > 1 {
                self.m.at_most("pin_access", &[], &users, 1);
            }
        }
    }

    /// Metal1 tracks that a shape spanning y_lo..y_hi leaves less than M1.b from a piece.
    fn blocked_tracks(&self, y_lo: i64, y_hi: i64) -> Vec<i64> {
        let (pitch, half) = self.pitch_half();
        let m1_b = self.g(self.t.rule("M1.b"));
        self.tracks().filter(|k| y_lo - m1_b < k * pitch + half && y_hi + m1_b > k * pitch - half).collect()
    }

    fn diffusion_stubs(&mut self, shapes: &mut Vec<Shape>, length: &mut Vec<(Var, i64)>, terminals: &mut Vec<Terminal>) -> Result<(), String> {
        let site = self.g(self.t.site.width);
        let width = self.var("width_sites");
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let m1_b = self.g(self.t.rule("M1.b"));
        let (pitch, half) = self.pitch_half();
        let rail_half = self.g(self.t.rails.width / 2);
        let height = self.g(self.t.site.height);
        let missing_contact = site;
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
                let mut parts = Vec::new();
                for (v, col) in variants.iter().enumerate() {
                    let cv = self.m.bool(&format!("cv_{}_{}_{}", dev.name, t, v));
                    one_hot.push((cv, 1));
                    c_lo.push((cv, self.g(col.metal_lo)));
                    c_hi.push((cv, self.g(col.metal_hi)));
                    length.push((cv, missing_contact * (most - col.contacts.len() as i64)));
                    let (lo, hi) = if net == VSS {
                        (-rail_half, self.g(col.metal_hi))
                    } else if net == VDD {
                        (self.g(col.metal_lo), height + rail_half)
                    } else {
                        (self.g(col.metal_lo), self.g(col.metal_hi))
                    };
                    parts.push((cv.lit(), lo, hi));
                }
                self.m.linear("route", &[], &one_hot, 0, 0);

                let (y_lo, y_hi) = if net == VSS {
                    (vec![Lin::fixed(-rail_half)], vec![Lin::of(&c_hi, 0)])
                } else if net == VDD {
                    (vec![Lin::of(&c_lo, 0)], vec![Lin::fixed(height + rail_half)])
                } else {
                    let mid = self.g(variants[0].metal_lo + variants[0].metal_hi) / 2;
                    let k = self.stub(&format!("{}_{}", dev.name, t), &net, x, has, mid, length, None);
                    (vec![Lin::of(&c_lo, 0), Lin::of(&[(k, pitch)], -half)], vec![Lin::of(&c_hi, 0), Lin::of(&[(k, pitch)], half)])
                };
                let anchor = Some((line, Some(dev.row)));
                shapes.push(Shape { net: net.clone(), x_lo: (x, -half_metal), x_hi: (x, half_metal), y_lo, y_hi, exists: vec![has], anchor });
                let stub = (net != VDD && net != VSS).then(|| format!("{}_{}", dev.name, t));
                terminals.push(Terminal { net, x, has, parts, stub, takes: "M1.b.column" });
            }
        }
        Ok(())
    }

    fn gate_stubs(&mut self, shapes: &mut Vec<Shape>, length: &mut Vec<(Var, i64)>, terminals: &mut Vec<Terminal>) {
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let (pitch, half) = self.pitch_half();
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
            let k = self.stub(&format!("pad{}", l), &line.gate, pad, always.lit(), (p0 + p1) / 2, length, Some((on_track, half_metal + endcap)));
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
            let parts = vec![(on_track.lit(), s0, s1), (on_track.lit().not(), p0, p1)];
            terminals.push(Terminal { net: line.gate.clone(), x: pad, has: always.lit(), parts, stub: Some(format!("pad{}", l)), takes: "M1.b.pad" });
        }
    }

    /// Vertical Metal1 from a contact at x to the net's piece on one track. Returns the track variable;
    /// `mid` is the contact's centre, for the length term.
    #[allow(clippy::too_many_arguments)]
    fn stub(&mut self, stub: &str, net: &str, x: Var, has: Lit, mid: i64, length: &mut Vec<(Var, i64)>, gate: Option<(Var, i64)>) -> Var {
        let tag = name(net);
        let (first, last) = (self.t.tracks.metal1_first, self.t.tracks.metal1_last);
        let (pitch, _) = self.pitch_half();
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let k = self.m.int(&format!("stk_{}", stub), first, last);

        // LENGTH FROM THE CONTACT TO THE TRACK
        let extra = self.m.int(&format!("stl_{}", stub), 0, self.g(self.t.site.height));
        self.m.at_least("route", &[has], &[(extra, 1), (k, -pitch)], -mid);
        self.m.at_least("route", &[has], &[(extra, 1), (k, pitch)], mid);
        length.push((extra, 1));

        let mut one_hot = vec![(has.var, -1)];
        for track in first..=last {
            let on = self.m.bool(&format!("stt_{}_{}", stub, track));
            one_hot.push((on, 1));
            let (piece, lo, hi) = self.piece("m1", &tag, track);
            self.m.linear("route", &[on.lit()], &[(k, 1)], track, track);
            self.m.or("route", &[on.lit()], &[piece.lit()]);
            self.m.at_most("route", &[on.lit()], &[(lo, 1), (x, -1)], -half_metal);
            self.m.at_least("route", &[on.lit()], &[(hi, 1), (x, -1)], half_metal);
            if let Some((on_track, reach)) = gate {
                self.m.at_most("M1.c1", &[on.lit(), on_track.lit()], &[(lo, 1), (x, -1)], -reach);
                self.m.at_least("M1.c1", &[on.lit(), on_track.lit()], &[(hi, 1), (x, -1)], reach);
            }
        }
        self.m.linear("route", &[], &one_hot, 0, 0);
        k
    }

    /// Every existing piece of a net hangs from one root through parents of lower level, so the
    /// pieces, and the terminals on them, form one connected tree.
    fn tree(&mut self, net: &str) {
        let tag = name(net);
        let mut nodes: Vec<String> = Vec::new();
        let mut edges: Vec<(String, String, Var)> = Vec::new();
        for k in self.tracks() {
            nodes.push(format!("m1_{}_{}", tag, k));
        }
        for k in self.rows() {
            nodes.push(format!("m2r_{}_{}", tag, k));
            edges.push((format!("m1_{}_{}", tag, k), format!("m2r_{}_{}", tag, k), self.var(&format!("v1r_{}_{}", tag, k))));
        }
        for j in 0..self.max_sites {
            let vertical = format!("m2v_{}_{}", tag, j);
            nodes.push(vertical.clone());
            for k in self.via_rows() {
                edges.push((format!("m1_{}_{}", tag, k), vertical.clone(), self.var(&format!("v1v_{}_{}_{}", tag, k, j))));
            }
            for k in self.rows() {
                edges.push((format!("m2r_{}_{}", tag, k), vertical.clone(), self.var(&format!("x2_{}_{}_{}", tag, k, j))));
            }
        }

        let deepest = nodes.len() as i64 - 1;
        let mut roots = Vec::new();
        for node in &nodes {
            let root = self.m.bool(&format!("root_{}", node));
            let level = self.m.int(&format!("lvl_{}", node), 0, deepest);
            let exists = self.var(node).lit();
            self.m.or("tree", &[root.lit()], &[exists]);
            self.m.linear("tree", &[exists.not()], &[(level, 1)], 0, 0);
            self.m.linear("tree", &[root.lit()], &[(level, 1)], 0, 0);
            roots.push((root, 1));
        }
        self.m.at_most("tree", &[], &roots, 1);

        // FLOW FROM THE ROOT
        // A relaxation of the tree that linear programming sees: the root sends one unit to every other
        // existing piece along existing edges.
        let size = nodes.len() as i64;
        let mut balance: std::collections::BTreeMap<String, Vec<(Var, i64)>> = std::collections::BTreeMap::new();
        for (a, b, edge) in edges.clone() {
            for (from, to) in [(&a, &b), (&b, &a)] {
                let flow = self.m.int(&format!("flow_{}_{}", from, to), 0, size - 1);
                self.m.at_most("tree", &[], &[(flow, 1), (edge, -(size - 1))], 0);
                balance.entry(to.clone()).or_default().push((flow, 1));
                balance.entry(from.clone()).or_default().push((flow, -1));
            }
        }
        let mut supplies = Vec::new();
        for node in &nodes {
            let supply = self.m.int(&format!("supply_{}", node), 0, size - 1);
            let root = self.var(&format!("root_{}", node));
            self.m.at_most("tree", &[], &[(supply, 1), (root, -(size - 1))], 0);
            let mut terms = balance.remove(node).unwrap_or_default();
            terms.push((supply, 1));
            terms.push((self.var(node), -1));
            self.m.linear("tree", &[], &terms, 0, 0);
            supplies.push((supply, 1));
            supplies.push((self.var(node), -1));
        }
        self.m.linear("tree", &[], &supplies, 0, 0);

        // The root is the lowest Metal1 piece, since any tree can hang from it.
        let tracks: Vec<i64> = self.tracks().collect();
        for node in &nodes {
            let root = self.var(&format!("root_{}", node)).lit();
            match tracks.iter().position(|k| *node == format!("m1_{}_{}", tag, k)) {
                Some(t) => {
                    for k in &tracks[..t] {
                        self.m.or("tree", &[root], &[self.var(&format!("m1_{}_{}", tag, k)).lit().not()]);
                    }
                }
                None => self.m.or("tree", &[], &[root.not()]),
            }
        }

        for node in &nodes {
            let mut parents = Vec::new();
            let mut degree = Vec::new();
            for (a, b, edge) in edges.clone() {
                let parent = if *node == a {
                    b
                } else if *node == b {
                    a
                } else {
                    continue;
                };
                degree.push((edge, 1));
                let link = self.m.bool(&format!("par_{}_{}", node, parent));
                self.m.or("tree", &[link.lit()], &[edge.lit()]);
                let (own, theirs) = (self.var(&format!("lvl_{}", node)), self.var(&format!("lvl_{}", parent)));
                self.m.linear("tree", &[link.lit()], &[(own, 1), (theirs, -1)], 1, 1);
                parents.push((link, 1));
            }
            let (exists, root) = (self.var(node).lit(), self.var(&format!("root_{}", node)).lit());
            self.m.linear("tree", &[exists, root.not()], &parents, 1, 1);
            self.m.linear("tree", &[root], &parents, 0, 0);

            // No dangling piece: Metal2 joins two others, Metal1 holds a terminal or joins two.
            if node.starts_with("m1_") {
                let k: i64 = node.rsplit('_').next().unwrap().parse().unwrap();
                let mut holds: Vec<(Var, i64)> = degree.clone();
                for stub in self.stubs_of(net) {
                    holds.push((self.var(&format!("stt_{}_{}", stub, k)), 2));
                }
                for j in 0..self.max_sites {
                    if let Some(access) = self.m.var(&format!("acc_{}_{}_{}", tag, k, j)) {
                        holds.push((access, 2));
                    }
                }
                self.m.at_least("useful", &[exists], &holds, 2);
            } else {
                self.m.at_least("useful", &[exists], &degree, 2);
            }
        }
    }

    /// Names of the stubs that reach a net's pieces: its contacted columns and its gate pads.
    fn stubs_of(&self, net: &str) -> Vec<String> {
        let mut stubs = Vec::new();
        for dev in &self.network.devices {
            for t in 0..2 {
                if dev.terminals[t] == net {
                    stubs.push(format!("{}_{}", dev.name, t));
                }
            }
        }
        for (l, line) in self.lines.iter().enumerate() {
            if line.gate == net {
                stubs.push(format!("pad{}", l));
            }
        }
        stubs
    }

    /// At each Metal2 track, every net with terminals on both sides crosses on a Metal1 track or a
    /// Metal2 row, one net on each. A track is taken where another net's column or pad must stand
    /// within M1.b of a piece through it, and an access track takes every row from the other nets.
    fn cut(&mut self, nets: &[String], terminals: &[Terminal], takes: &[Vec<Option<Var>>]) {
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let reach = half_metal + self.g(self.t.rule("M1.b"));
        let tracks: Vec<i64> = self.tracks().collect();
        let rows = self.rows();
        for j in 0..self.max_sites {
            let x = self.m2_track_x(j);
            let mut on_track: Vec<Vec<Var>> = Vec::new();
            let mut on_row: Vec<Vec<Var>> = Vec::new();
            for net in nets {
                let tag = name(net);
                let (mut m1, mut m2) = (Vec::new(), Vec::new());
                for (kind, list, indices) in [("m1", &mut m1, &tracks), ("m2r", &mut m2, &rows)] {
                    for &k in indices {
                        let (piece, lo, hi) = self.piece(kind, &tag, k);
                        let through = self.m.bool(&format!("cut_{}_{}_{}_{}", kind, tag, k, j));
                        self.m.or("cut", &[through.lit()], &[piece.lit()]);
                        self.m.at_most("cut", &[through.lit()], &[(lo, 1)], x);
                        self.m.at_least("cut", &[through.lit()], &[(hi, 1)], x);
                        list.push(through);
                    }
                }
                let left = self.m.bool(&format!("cut_l_{}_{}", tag, j));
                let right = self.m.bool(&format!("cut_r_{}_{}", tag, j));
                let ways: Vec<Lit> = m1.iter().chain(m2.iter()).map(|v| v.lit()).collect();
                self.m.or("cut", &[left.lit(), right.lit()], &ways);
                on_track.push(m1);
                on_row.push(m2);
            }

            // TERMINALS ON EACH SIDE
            for (i, terminal) in terminals.iter().enumerate() {
                let Some(n) = nets.iter().position(|net| *net == terminal.net) else { continue };
                let tag = name(&nets[n]);
                let left = self.m.bool(&format!("cut_tl_{}_{}", i, j));
                let right = self.m.bool(&format!("cut_tr_{}_{}", i, j));
                self.m.at_least("cut", &[terminal.has, left.lit().not()], &[(terminal.x, 1)], x);
                self.m.at_most("cut", &[terminal.has, right.lit().not()], &[(terminal.x, 1)], x);
                self.m.or("cut", &[left.lit()], &[self.var(&format!("cut_l_{}_{}", tag, j)).lit()]);
                self.m.or("cut", &[right.lit()], &[self.var(&format!("cut_r_{}_{}", tag, j)).lit()]);
            }

            // ONE NET ON EACH TRACK AND ROW
            for (list, count) in [(&on_track, tracks.len()), (&on_row, rows.len())] {
                for t in 0..count {
                    let users: Vec<(Var, i64)> = list.iter().map(|net| (net[t], 1)).collect();
                    self.m.at_most("cut", &[], &users, 1);
                }
            }

            // TRACKS TAKEN BY COLUMNS AND PADS
            for (i, terminal) in terminals.iter().enumerate() {
                if takes[i].iter().all(|taken| taken.is_none()) {
                    continue;
                }
                let near = self.m.bool(&format!("cut_n_{}_{}", i, j));
                let before = self.m.bool(&format!("cut_nl_{}_{}", i, j));
                let after = self.m.bool(&format!("cut_nr_{}_{}", i, j));
                self.m.at_most("cut", &[before.lit()], &[(terminal.x, 1)], x - reach);
                self.m.at_least("cut", &[after.lit()], &[(terminal.x, 1)], x + reach);
                self.m.or("cut", &[terminal.has, near.lit().not()], &[before.lit(), after.lit()]);
                for (t, taken) in takes[i].iter().enumerate() {
                    let Some(taken) = taken else { continue };
                    let others: Vec<(Var, i64)> =
                        nets.iter().enumerate().filter(|(_, net)| **net != terminal.net).map(|(n, _)| (on_track[n][t], 1)).collect();
                    self.m.at_most("cut", &[near.lit(), taken.lit()], &others, 0);
                }
            }

            // ACCESS TRACKS TAKE EVERY ROW
            for (p, pin) in nets.iter().enumerate().filter(|(_, net)| self.network.is_pin(net)) {
                let access = self.var(&format!("access_{}_{}", name(pin), j)).lit();
                for t in 0..rows.len() {
                    let others: Vec<(Var, i64)> = (0..nets.len()).filter(|&n| n != p).map(|n| (on_row[n][t], 1)).collect();
                    self.m.at_most("cut", &[access], &others, 0);
                }
            }
        }
    }

    /// For each terminal and track, a literal that holds wherever its Metal1, with its stub, comes within
    /// M1.b of a piece on the track.
    fn takes(&mut self, terminals: &[Terminal]) -> Vec<Vec<Option<Var>>> {
        let (pitch, half) = self.pitch_half();
        let tracks: Vec<i64> = self.tracks().collect();
        let mut takes = Vec::new();
        for (i, terminal) in terminals.iter().enumerate() {
            let mut row = Vec::new();
            for &t in &tracks {
                let mut causes: Vec<Vec<Lit>> = Vec::new();
                for &(when, lo, hi) in &terminal.parts {
                    if self.blocked_tracks(lo, hi).contains(&t) {
                        causes.push(vec![when]);
                    } else if let Some(stub) = &terminal.stub {
                        for &k in &tracks {
                            if self.blocked_tracks(lo.min(k * pitch - half), hi.max(k * pitch + half)).contains(&t) {
                                causes.push(vec![when, self.var(&format!("stt_{}_{}", stub, k)).lit()]);
                            }
                        }
                    }
                }
                if causes.is_empty() {
                    row.push(None);
                    continue;
                }
                let taken = self.m.bool(&format!("take_{}_{}", i, t));
                for cause in causes {
                    self.m.or(terminal.takes, &cause, &[taken.lit()]);
                }
                row.push(Some(taken));
            }
            takes.push(row);
        }
        takes
    }

    /// M1.b between pieces of two nets on one track, and between a piece and a terminal that takes its track.
    fn piece_spacing(&mut self, nets: &[String], terminals: &[Terminal], takes: &[Vec<Option<Var>>]) {
        let m1_b = self.g(self.t.rule("M1.b"));
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;
        let tags: Vec<String> = nets.iter().map(|n| name(n)).collect();
        for (t, k) in self.tracks().enumerate() {
            for (a, tag_a) in tags.iter().enumerate() {
                let (ea, lo_a, hi_a) = self.piece("m1", tag_a, k);
                for tag_b in &tags[a + 1..] {
                    let (eb, lo_b, hi_b) = self.piece("m1", tag_b, k);
                    let first = self.m.bool(&format!("m1_{}_{}_left_{}", tag_a, k, tag_b));
                    self.m.at_least("M1.b", &[ea.lit(), eb.lit(), first.lit()], &[(lo_b, 1), (hi_a, -1)], m1_b);
                    self.m.at_least("M1.b", &[ea.lit(), eb.lit(), first.lit().not()], &[(lo_a, 1), (hi_b, -1)], m1_b);
                }
                for (i, terminal) in terminals.iter().enumerate() {
                    let Some(taken) = takes[i][t] else { continue };
                    if terminal.net == nets[a] {
                        continue;
                    }
                    let left = self.m.bool(&format!("m1_{}_{}_left_t{}", tag_a, k, i));
                    let when = [taken.lit(), ea.lit()];
                    self.m.at_most("M1.b", &[when[0], when[1], left.lit()], &[(hi_a, 1), (terminal.x, -1)], -(m1_b + half_metal));
                    self.m.at_least("M1.b", &[when[0], when[1], left.lit().not()], &[(lo_a, 1), (terminal.x, -1)], m1_b + half_metal);
                }
            }
        }
    }

    fn metal1_spacing(&mut self, shapes: &[Shape]) {
        let m1_b = self.g(self.t.rule("M1.b"));
        let rail_half = self.g(self.t.rails.width / 2);
        let height = self.g(self.t.site.height);
        let half_metal = self.g(self.t.rule("M1.a").max(self.t.rule("Cnt.a"))) / 2;

        // METAL1 SPACING TO THE RAILS
        let rail_clear = m1_b + rail_half;
        for s in shapes {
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
    }

    /// Sites, then Metal2 pieces, then wire length and contacts left out.
    fn objective(&mut self, length: Vec<(Var, i64)>, metal2: Vec<Var>) {
        let width = self.var("width_sites");
        let mut bound = 0;
        for (v, c) in &length {
            let def = &self.m.vars[v.0];
            bound += (c * def.hi).max(c * def.lo).abs();
        }
        let m2_weight = bound + 1;
        let width_weight = m2_weight * (metal2.len() as i64 + 1);
        let mut objective = vec![(width, width_weight)];
        objective.extend(metal2.iter().map(|&v| (v, m2_weight)));
        objective.extend(length);
        self.m.objective = objective;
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
}
