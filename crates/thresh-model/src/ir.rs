use std::collections::BTreeMap;
use std::fmt::Write;

pub const BIG: i64 = 1_000_000_000;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Var(pub usize);

/// A 0/1 variable, or its negation.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Lit {
    pub var: Var,
    pub negated: bool,
}

impl Lit {
    pub fn not(self) -> Lit {
        Lit { var: self.var, negated: !self.negated }
    }
}

impl Var {
    pub fn lit(self) -> Lit {
        Lit { var: self, negated: false }
    }
}

#[derive(Debug, Clone)]
pub enum Body {
    /// lo <= sum <= hi
    Linear { terms: Vec<(Var, i64)>, lo: i64, hi: i64 },
    Or(Vec<Lit>),
}

#[derive(Debug, Clone)]
pub struct Constraint {
    pub group: String,
    pub enforce: Vec<Lit>,
    pub body: Body,
}

#[derive(Debug, Clone)]
pub struct VarDef {
    pub name: String,
    pub lo: i64,
    pub hi: i64,
}

impl VarDef {
    pub fn is_bool(&self) -> bool {
        self.lo == 0 && self.hi == 1
    }
}

#[derive(Debug, Default, Clone)]
pub struct Model {
    pub cell: String,
    pub vars: Vec<VarDef>,
    pub constraints: Vec<Constraint>,
    pub objective: Vec<(Var, i64)>,
    pub objective_offset: i64,
    names: BTreeMap<String, Var>,
}

impl Model {
    pub fn new(cell: &str) -> Model {
        Model { cell: cell.to_string(), ..Default::default() }
    }

    pub fn int(&mut self, name: &str, lo: i64, hi: i64) -> Var {
        assert!(!self.names.contains_key(name), "variable {} declared twice", name);
        assert!(lo <= hi, "variable {} has an empty domain", name);
        let v = Var(self.vars.len());
        self.vars.push(VarDef { name: name.to_string(), lo, hi });
        self.names.insert(name.to_string(), v);
        v
    }

    pub fn bool(&mut self, name: &str) -> Var {
        self.int(name, 0, 1)
    }

    pub fn var(&self, name: &str) -> Option<Var> {
        self.names.get(name).copied()
    }

    pub fn name(&self, v: Var) -> &str {
        &self.vars[v.0].name
    }

    pub fn linear(&mut self, group: &str, enforce: &[Lit], terms: &[(Var, i64)], lo: i64, hi: i64) {
        self.constraints.push(Constraint {
            group: group.to_string(),
            enforce: enforce.to_vec(),
            body: Body::Linear { terms: terms.to_vec(), lo, hi },
        });
    }

    /// sum(terms) >= lo
    pub fn at_least(&mut self, group: &str, enforce: &[Lit], terms: &[(Var, i64)], lo: i64) {
        self.linear(group, enforce, terms, lo, BIG);
    }

    /// sum(terms) <= hi
    pub fn at_most(&mut self, group: &str, enforce: &[Lit], terms: &[(Var, i64)], hi: i64) {
        self.linear(group, enforce, terms, -BIG, hi);
    }

    pub fn or(&mut self, group: &str, enforce: &[Lit], lits: &[Lit]) {
        self.constraints.push(Constraint {
            group: group.to_string(),
            enforce: enforce.to_vec(),
            body: Body::Or(lits.to_vec()),
        });
    }

    pub fn groups(&self) -> Vec<String> {
        let mut groups: Vec<String> = self.constraints.iter().map(|c| c.group.clone()).collect();
        groups.sort();
        groups.dedup();
        groups
    }

    /// Pins a variable, for tests of a single rule.
    pub fn fix(&mut self, name: &str, value: i64) -> Result<(), String> {
        let v = self.var(name).ok_or_else(|| format!("{}: no model variable '{}'", self.cell, name))?;
        self.linear("fix", &[], &[(v, 1)], value, value);
        Ok(())
    }

    pub fn drop_group(&mut self, group: &str) -> usize {
        let before = self.constraints.len();
        self.constraints.retain(|c| c.group != group);
        before - self.constraints.len()
    }

    // SMT-LIB2
    pub fn to_smt2(&self) -> String {
        let mut out = String::new();
        writeln!(out, "; {}: placement and routing model, written by thresh model", self.cell).unwrap();
        writeln!(out, "(set-option :produce-unsat-cores true)").unwrap();
        writeln!(out, "(set-logic QF_LIA)").unwrap();
        // 0/1 variables are Bool, which z3 decides in its SAT core.
        for v in &self.vars {
            writeln!(out, "(declare-const {} {})", v.name, if v.is_bool() { "Bool" } else { "Int" }).unwrap();
        }
        for v in self.vars.iter().filter(|v| !v.is_bool()) {
            writeln!(out, "(assert (! (and (<= {} {}) (<= {} {})) :named domain.{}))", smt_int(v.lo), v.name, v.name, smt_int(v.hi), v.name)
                .unwrap();
        }
        let mut count: BTreeMap<&str, usize> = BTreeMap::new();
        for c in &self.constraints {
            let n = count.entry(&c.group).or_insert(0);
            *n += 1;
            let body = match &c.body {
                Body::Linear { terms, lo, hi } => {
                    let sum = self.smt_sum(terms);
                    match (*lo > -BIG, *hi < BIG) {
                        (true, true) if lo == hi => format!("(= {} {})", sum, smt_int(*lo)),
                        (true, true) => format!("(and (<= {} {}) (<= {} {}))", smt_int(*lo), sum, sum, smt_int(*hi)),
                        (true, false) => format!("(>= {} {})", sum, smt_int(*lo)),
                        (false, true) => format!("(<= {} {})", sum, smt_int(*hi)),
                        (false, false) => "true".to_string(),
                    }
                }
                Body::Or(lits) => {
                    if lits.is_empty() {
                        "false".to_string()
                    } else {
                        format!("(or {})", lits.iter().map(|l| self.smt_lit(*l)).collect::<Vec<_>>().join(" "))
                    }
                }
            };
            let expr = if c.enforce.is_empty() {
                body
            } else {
                let cond: Vec<String> = c.enforce.iter().map(|l| self.smt_lit(*l)).collect();
                format!("(=> (and {}) {})", cond.join(" "), body)
            };
            writeln!(out, "(assert (! {} :named {}.{}))", expr, c.group, n).unwrap();
        }
        let objective = if self.objective.is_empty() {
            smt_int(self.objective_offset)
        } else {
            format!("(+ {} {})", self.smt_sum(&self.objective), smt_int(self.objective_offset))
        };
        writeln!(out, "(minimize {})", objective).unwrap();
        out
    }

    fn smt_sum(&self, terms: &[(Var, i64)]) -> String {
        if terms.is_empty() {
            return "0".to_string();
        }
        let parts: Vec<String> = terms
            .iter()
            .map(|(v, c)| {
                if self.vars[v.0].is_bool() {
                    format!("(ite {} {} 0)", self.name(*v), smt_int(*c))
                } else if *c == 1 {
                    self.name(*v).to_string()
                } else {
                    format!("(* {} {})", smt_int(*c), self.name(*v))
                }
            })
            .collect();
        if parts.len() == 1 {
            parts[0].clone()
        } else {
            format!("(+ {})", parts.join(" "))
        }
    }

    fn smt_lit(&self, l: Lit) -> String {
        if self.vars[l.var.0].is_bool() {
            if l.negated { format!("(not {})", self.name(l.var)) } else { self.name(l.var).to_string() }
        } else {
            format!("(= {} {})", self.name(l.var), if l.negated { 0 } else { 1 })
        }
    }

    // CP-SAT PROTOBUF TEXT
    pub fn to_pbtxt(&self) -> String {
        let mut out = String::new();
        writeln!(out, "# {}: placement and routing model, written by thresh model", self.cell).unwrap();
        writeln!(out, "name: \"{}\"", self.cell).unwrap();
        for v in &self.vars {
            writeln!(out, "variables {{ name: \"{}\" domain: [{}, {}] }}", v.name, v.lo, v.hi).unwrap();
        }
        for c in &self.constraints {
            let enforce: Vec<String> = c.enforce.iter().map(|l| pb_lit(*l).to_string()).collect();
            let enforce = if enforce.is_empty() { String::new() } else { format!(" enforcement_literal: [{}]", enforce.join(", ")) };
            let body = match &c.body {
                Body::Linear { terms, lo, hi } => {
                    let vars: Vec<String> = terms.iter().map(|(v, _)| v.0.to_string()).collect();
                    let coeffs: Vec<String> = terms.iter().map(|(_, k)| k.to_string()).collect();
                    format!("linear {{ vars: [{}] coeffs: [{}] domain: [{}, {}] }}", vars.join(", "), coeffs.join(", "), lo, hi)
                }
                Body::Or(lits) => {
                    let lits: Vec<String> = lits.iter().map(|l| pb_lit(*l).to_string()).collect();
                    format!("bool_or {{ literals: [{}] }}", lits.join(", "))
                }
            };
            writeln!(out, "constraints {{ name: \"{}\"{} {} }}", c.group, enforce, body).unwrap();
        }
        let vars: Vec<String> = self.objective.iter().map(|(v, _)| v.0.to_string()).collect();
        let coeffs: Vec<String> = self.objective.iter().map(|(_, k)| k.to_string()).collect();
        writeln!(out, "objective {{ vars: [{}] coeffs: [{}] offset: {} }}", vars.join(", "), coeffs.join(", "), self.objective_offset)
            .unwrap();
        out
    }
}

fn smt_int(v: i64) -> String {
    if v < 0 {
        format!("(- {})", -v)
    } else {
        v.to_string()
    }
}

fn pb_lit(l: Lit) -> i64 {
    let i = l.var.0 as i64;
    if l.negated {
        -i - 1
    } else {
        i
    }
}

/// A solution as the solver runner writes it.
pub struct Solution {
    pub solver: String,
    pub width_sites: i64,
    pub values: BTreeMap<String, i64>,
}

impl Solution {
    pub fn get(&self, name: &str) -> Result<i64, String> {
        self.values.get(name).copied().ok_or_else(|| format!("solution from {} has no variable '{}'", self.solver, name))
    }

    /// An optimal solution, to draw from.
    pub fn load(path: &std::path::Path) -> Result<Solution, String> {
        Solution::load_with(path, &["optimal"])
    }

    /// An optimal solution, or a feasible one whose width alone is proven.
    pub fn load_width(path: &std::path::Path) -> Result<Solution, String> {
        Solution::load_with(path, &["optimal", "feasible"])
    }

    fn load_with(path: &std::path::Path, statuses: &[&str]) -> Result<Solution, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let field = |key: &str| json.get(key).ok_or_else(|| format!("{}: no '{}'", path.display(), key));
        let status = field("status")?.as_str().unwrap_or("");
        if !statuses.contains(&status) {
            return Err(format!("{}: status is '{}', not {}", path.display(), status, statuses.join(" or ")));
        }
        let solver = field("solver")?.as_str().unwrap_or("").to_string();
        let width_sites = field("width_sites")?.as_i64().ok_or_else(|| format!("{}: width_sites is not an integer", path.display()))?;
        let mut values = BTreeMap::new();
        for (k, v) in field("values")?.as_object().ok_or_else(|| format!("{}: values is not a table", path.display()))? {
            values.insert(k.clone(), v.as_i64().ok_or_else(|| format!("{}: value of {} is not an integer", path.display(), k))?);
        }
        Ok(Solution { solver, width_sites, values })
    }
}
