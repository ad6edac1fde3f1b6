use crate::ir::{Body, Lit, Model, Var, BIG};
use std::collections::BTreeMap;
use std::fmt::Write;

impl Model {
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

