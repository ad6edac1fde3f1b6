use crate::library::{CellDesc, Kind, Library};

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Input(String),
    Series(Vec<Expr>),
    Parallel(Vec<Expr>),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Row {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub row: Row,
    pub gate: String,
    pub terminals: [String; 2],
    pub width: i64,
    pub length: i64,
}

#[derive(Debug, Clone)]
pub struct Network {
    pub cell: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub devices: Vec<Device>,
    pub model_n: String,
    pub model_p: String,
}

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

impl Expr {
    pub fn parse(text: &str, inputs: &[String]) -> Result<Expr, String> {
        let tokens = tokenize(text)?;
        let mut pos = 0;
        let expr = parse_or(&tokens, &mut pos, inputs)?;
        if pos != tokens.len() {
            return Err(format!("set '{}': unexpected '{}'", text, tokens[pos]));
        }
        Ok(expr)
    }

    pub fn dual(&self) -> Expr {
        match self {
            Expr::Input(name) => Expr::Input(name.clone()),
            Expr::Series(items) => Expr::Parallel(items.iter().map(Expr::dual).collect()),
            Expr::Parallel(items) => Expr::Series(items.iter().map(Expr::dual).collect()),
        }
    }

    /// Liberty syntax, every group in parentheses.
    pub fn liberty(&self) -> String {
        let join = |items: &[Expr], op: &str| format!("({})", items.iter().map(Expr::liberty).collect::<Vec<_>>().join(op));
        match self {
            Expr::Input(name) => name.clone(),
            Expr::Series(items) => join(items, "&"),
            Expr::Parallel(items) => join(items, "|"),
        }
    }

    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Input(name) => value(name),
            Expr::Series(items) => items.iter().all(|e| e.eval(value)),
            Expr::Parallel(items) => items.iter().any(|e| e.eval(value)),
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "&|()".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    word.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(word);
        } else if "!~^-'".contains(c) {
            return Err(format!("set '{}' is not a positive function: '{}' is not allowed, only inputs, & and |", text, c));
        } else {
            return Err(format!("set '{}': unexpected character '{}'", text, c));
        }
    }
    if tokens.is_empty() {
        return Err("set function is empty".into());
    }
    Ok(tokens)
}

fn parse_or(tokens: &[String], pos: &mut usize, inputs: &[String]) -> Result<Expr, String> {
    let mut items = vec![parse_and(tokens, pos, inputs)?];
    while *pos < tokens.len() && tokens[*pos] == "|" {
        *pos += 1;
        items.push(parse_and(tokens, pos, inputs)?);
    }
    Ok(if items.len() == 1 { items.pop().unwrap() } else { Expr::Parallel(items) })
}

fn parse_and(tokens: &[String], pos: &mut usize, inputs: &[String]) -> Result<Expr, String> {
    let mut items = vec![parse_atom(tokens, pos, inputs)?];
    while *pos < tokens.len() && tokens[*pos] == "&" {
        *pos += 1;
        items.push(parse_atom(tokens, pos, inputs)?);
    }
    Ok(if items.len() == 1 { items.pop().unwrap() } else { Expr::Series(items) })
}

fn parse_atom(tokens: &[String], pos: &mut usize, inputs: &[String]) -> Result<Expr, String> {
    let token = tokens.get(*pos).ok_or("set function ends early")?;
    *pos += 1;
    if token == "(" {
        let inner = parse_or(tokens, pos, inputs)?;
        if tokens.get(*pos).map(String::as_str) != Some(")") {
            return Err("set function: missing ')'".into());
        }
        *pos += 1;
        Ok(inner)
    } else if token == ")" || token == "&" || token == "|" {
        Err(format!("set function: unexpected '{}'", token))
    } else if inputs.iter().any(|i| i == token) {
        Ok(Expr::Input(token.clone()))
    } else {
        Err(format!("set function names '{}', which is not an input", token))
    }
}

struct Builder<'a> {
    desc: &'a CellDesc,
    devices: Vec<Device>,
    internal: usize,
    length: i64,
}

impl Builder<'_> {
    fn node(&mut self) -> String {
        self.internal += 1;
        format!("n{}", self.internal)
    }

    fn device(&mut self, row: Row, gate: &str, a: &str, b: &str) {
        let width = match row {
            Row::N => self.desc.nmos_width.unwrap(),
            Row::P => self.desc.pmos_width.unwrap(),
        };
        self.sized(row, gate, a, b, width);
    }

    /// A device of the inverter that drives the output pin.
    fn output_device(&mut self, row: Row, gate: &str, a: &str, b: &str) {
        let width = match row {
            Row::N => self.desc.output_nmos_width.or(self.desc.nmos_width).unwrap(),
            Row::P => self.desc.output_pmos_width.or(self.desc.pmos_width).unwrap(),
        };
        self.sized(row, gate, a, b, width);
    }

    fn sized(&mut self, row: Row, gate: &str, a: &str, b: &str, width: i64) {
        let count = self.devices.iter().filter(|d| d.row == row).count();
        let prefix = match row {
            Row::N => "MN",
            Row::P => "MP",
        };
        self.devices.push(Device {
            name: format!("{}{}", prefix, count),
            row,
            gate: gate.to_string(),
            terminals: [a.to_string(), b.to_string()],
            width,
            length: self.length,
        });
    }

    /// Series-parallel network of `expr` between `upper` and `lower`.
    fn network(&mut self, row: Row, expr: &Expr, upper: &str, lower: &str) {
        match expr {
            Expr::Input(name) => self.device(row, name, upper, lower),
            Expr::Parallel(items) => {
                for item in items {
                    self.network(row, item, upper, lower);
                }
            }
            Expr::Series(items) => {
                let mut top = upper.to_string();
                for (i, item) in items.iter().enumerate() {
                    let bottom = if i + 1 == items.len() { lower.to_string() } else { self.node() };
                    self.network(row, item, &top, &bottom);
                    top = bottom;
                }
            }
        }
    }
}

/// Inner node that the set and reset networks drive.
pub const STAGE: &str = "Z";
/// Inner copy of the output that gates the hold networks of an inverted gate.
pub const FEEDBACK: &str = "FB";
/// Foot of the pull-down networks of a gate with a reset.
pub const RESET_NODE: &str = "R";

impl Network {
    pub fn build(library: &Library, desc: &CellDesc) -> Result<Network, String> {
        if desc.kind != Kind::Logic {
            return Err(format!("{}: a {:?} cell has no transistor network", desc.name, desc.kind));
        }
        let set = Expr::parse(desc.set.as_deref().unwrap_or(""), &desc.inputs).map_err(|e| format!("{}: {}", desc.name, e))?;
        let output = desc.output.clone().unwrap();
        let mut builder = Builder { desc, devices: Vec::new(), internal: 0, length: library.length };

        if desc.hysteresis {
            // Every stack runs from Z outward, so the N and P rows pair up in one Euler path.
            let feedback = if desc.inverted { FEEDBACK.to_string() } else { output.clone() };
            let inputs: Vec<Expr> = desc.inputs.iter().map(|i| Expr::Input(i.clone())).collect();
            // A reset cuts the pull-downs from VSS and pulls Z high.
            let ground = if desc.reset.is_some() { RESET_NODE } else { VSS };
            builder.network(Row::N, &set, STAGE, ground);
            builder.network(Row::P, &Expr::Series(inputs.clone()), STAGE, VDD);
            let hold1 = Expr::Series(vec![Expr::Input(feedback.clone()), Expr::Parallel(inputs)]);
            builder.network(Row::N, &hold1, STAGE, ground);
            if let Some(reset) = &desc.reset {
                builder.device(Row::N, reset, RESET_NODE, VSS);
                builder.device(Row::P, reset, STAGE, VDD);
            }
            let hold0 = Expr::Series(vec![Expr::Input(feedback.clone()), set.dual()]);
            builder.network(Row::P, &hold0, STAGE, VDD);
            if desc.inverted {
                builder.device(Row::N, STAGE, &feedback, VSS);
                builder.device(Row::P, STAGE, &feedback, VDD);
                builder.output_device(Row::N, &feedback, &output, VSS);
                builder.output_device(Row::P, &feedback, &output, VDD);
            } else {
                builder.output_device(Row::N, STAGE, &feedback, VSS);
                builder.output_device(Row::P, STAGE, &feedback, VDD);
            }
        } else {
            let stage = if desc.inverted { output.clone() } else { STAGE.to_string() };
            builder.network(Row::N, &set, &stage, VSS);
            builder.network(Row::P, &set.dual(), VDD, &stage);
            if !desc.inverted {
                builder.output_device(Row::N, &stage, &output, VSS);
                builder.output_device(Row::P, &stage, &output, VDD);
            }
        }

        Ok(Network {
            cell: desc.name.clone(),
            inputs: desc.inputs.iter().chain(desc.reset.iter()).cloned().collect(),
            output,
            devices: builder.devices,
            model_n: library.nmos.clone(),
            model_p: library.pmos.clone(),
        })
    }

    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for d in &self.devices {
            for net in [&d.gate, &d.terminals[0], &d.terminals[1]] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    pub fn is_rail(net: &str) -> bool {
        net == VDD || net == VSS
    }

    pub fn is_pin(&self, net: &str) -> bool {
        net == self.output || self.inputs.iter().any(|i| i == net)
    }

    /// A net that joins exactly two diffusion terminals and nothing else can
    /// be a shared diffusion with no contact.
    pub fn contact_free(&self, net: &str) -> bool {
        if Network::is_rail(net) || self.is_pin(net) || self.devices.iter().any(|d| d.gate == net) {
            return false;
        }
        let terminals = self.devices.iter().flat_map(|d| d.terminals.iter()).filter(|t| *t == net).count();
        terminals == 2
    }

    /// SPICE lines in the kit's CDL form, for the netlist written from the networks.
    pub fn spice(&self) -> String {
        let mut out = String::new();
        let mut ports: Vec<String> = self.inputs.clone();
        ports.push(self.output.clone());
        ports.push(VDD.into());
        ports.push(VSS.into());
        out.push_str(&format!(".SUBCKT {} {}\n", self.cell, ports.join(" ")));
        for d in &self.devices {
            let (model, bulk) = match d.row {
                Row::N => (&self.model_n, VSS),
                Row::P => (&self.model_p, VDD),
            };
            out.push_str(&format!(
                "{} {} {} {} {} {} w={}n l={}n\n",
                d.name, d.terminals[0], d.gate, d.terminals[1], bulk, model, d.width, d.length
            ));
        }
        out.push_str(".ENDS\n");
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inputs(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn parses_series_parallel() {
        let e = Expr::parse("(A | B) & (C | D)", &inputs(&["A", "B", "C", "D"])).unwrap();
        assert!(matches!(e, Expr::Series(ref items) if items.len() == 2));
        assert!(matches!(e.dual(), Expr::Parallel(_)));
    }

    #[test]
    fn refuses_garbled_functions() {
        let ins = inputs(&["A", "B"]);
        for bad in ["", "A &", "(A | B", "A ! B", "A & C", ") A"] {
            assert!(Expr::parse(bad, &ins).is_err(), "{} was accepted", bad);
        }
    }

    #[test]
    fn liberty_groups_every_term() {
        let ins = inputs(&["A", "B", "C", "D"]);
        assert_eq!(Expr::parse("A", &ins).unwrap().liberty(), "A");
        assert_eq!(Expr::parse("(A | B) & (C | D)", &ins).unwrap().liberty(), "((A|B)&(C|D))");
    }

    fn gate(set: &str, inputs: &str, inverted: bool, reset: bool) -> Network {
        let text = format!(
            "kit = \"ihp-sg13g2\"\nnmos = \"n\"\npmos = \"p\"\nlength = 130\n[[cell]]\nname = \"G\"\nkind = \"logic\"\n\
             inputs = [{}]\noutput = \"Y\"\nset = \"{}\"\ninverted = {}\nhysteresis = true\n{}nmos_width = 740\npmos_width = 1120\n",
            inputs,
            set,
            inverted,
            if reset { "reset = \"RESET_B\"\n" } else { "" }
        );
        let library = Library::parse(&text).unwrap();
        Network::build(&library, &library.cells[0]).unwrap()
    }

    /// Nets joined to `from` through conducting devices, with every gate net's value given.
    fn reach(network: &Network, from: &str, value: &dyn Fn(&str) -> bool) -> Vec<String> {
        let mut seen = vec![from.to_string()];
        let mut grew = true;
        while grew {
            grew = false;
            for d in &network.devices {
                let on = value(&d.gate) == (d.row == Row::N);
                for (a, b) in [(0, 1), (1, 0)] {
                    if on && seen.contains(&d.terminals[a]) && !seen.contains(&d.terminals[b]) {
                        seen.push(d.terminals[b].clone());
                        grew = true;
                    }
                }
            }
        }
        seen
    }

    #[test]
    fn device_counts_of_the_plan() {
        for (set, inputs, inverted, reset, count) in [
            ("A & B", "\"A\", \"B\"", false, false, 12),
            ("A & B", "\"A\", \"B\"", true, false, 14),
            ("A & B", "\"A\", \"B\"", false, true, 14),
            ("(A | B) & (C | D)", "\"A\", \"B\", \"C\", \"D\"", false, false, 20),
            ("(A & (B | C)) | (B & C)", "\"A\", \"B\", \"C\"", false, false, 20),
            ("A & B & C", "\"A\", \"B\", \"C\"", false, false, 16),
            ("A & B & C", "\"A\", \"B\", \"C\"", true, true, 20),
        ] {
            assert_eq!(gate(set, inputs, inverted, reset).devices.len(), count, "{}", set);
        }
    }

    /// Z is pulled low by the set function, high when every input is low, and otherwise
    /// only towards the value that the output holds; RESET_B low pulls Z high alone.
    #[test]
    fn hysteresis_networks_set_reset_and_hold() {
        for (set, names, inverted, reset) in [
            ("A & B", vec!["A", "B"], false, false),
            ("A & B", vec!["A", "B"], true, false),
            ("A & B", vec!["A", "B"], false, true),
            ("(A | B) & (C | D)", vec!["A", "B", "C", "D"], false, false),
            ("(A & (B | C)) | (B & C)", vec!["A", "B", "C"], false, false),
        ] {
            let quoted: Vec<String> = names.iter().map(|n| format!("\"{}\"", n)).collect();
            let network = gate(set, &quoted.join(", "), inverted, reset);
            let expr = Expr::parse(set, &inputs(&names)).unwrap();
            for bits in 0..1u32 << names.len() {
                for held in [false, true] {
                    for reset_low in if reset { vec![false, true] } else { vec![false] } {
                        let input = |n: &str| bits >> names.iter().position(|i| *i == n).unwrap() & 1 == 1;
                        // The inner copy of the output that gates the keepers is held, and is Y itself unless inverted.
                        let value = |n: &str| match n {
                            FEEDBACK => held,
                            "Y" => held != inverted,
                            "RESET_B" => !reset_low,
                            STAGE => !held,
                            other => input(other),
                        };
                        let down = reach(&network, STAGE, &value).iter().any(|n| n == VSS);
                        let up = reach(&network, STAGE, &value).iter().any(|n| n == VDD);
                        let all_low = names.iter().all(|n| !input(n));
                        let (want_down, want_up) = if reset_low {
                            (false, true)
                        } else if expr.eval(&input) {
                            (true, false)
                        } else if all_low {
                            (false, true)
                        } else {
                            (held, !held)
                        };
                        assert_eq!((down, up), (want_down, want_up), "{} inputs {:b} held {} reset {}", set, bits, held, reset_low);
                    }
                }
            }
        }
    }

    #[test]
    fn dual_is_the_complement_network() {
        let ins = inputs(&["A", "B", "C", "D"]);
        let e = Expr::parse("(A | B) & (C | D)", &ins).unwrap();
        for bits in 0..16u32 {
            let value = |n: &str| bits >> ins.iter().position(|i| i == n).unwrap() & 1 == 1;
            let inverted = |n: &str| !value(n);
            assert_eq!(e.eval(&value), !e.dual().eval(&inverted));
        }
    }

    #[test]
    fn output_stage_takes_its_own_widths() {
        let text = "kit = \"ihp-sg13g2\"\nnmos = \"n\"\npmos = \"p\"\nlength = 130\n[[cell]]\nname = \"B\"\nkind = \"logic\"\n\
                    inputs = [\"A\"]\noutput = \"Y\"\nset = \"A\"\nnmos_width = 640\npmos_width = 1000\n\
                    output_nmos_width = 1480\noutput_pmos_width = 2240\n";
        let library = Library::parse(text).unwrap();
        let network = Network::build(&library, &library.cells[0]).unwrap();
        let sized: Vec<(&str, &str, i64)> = network.devices.iter().map(|d| (d.name.as_str(), d.gate.as_str(), d.width)).collect();
        assert_eq!(sized, [("MN0", "A", 640), ("MP0", "A", 1000), ("MN1", "Z", 1480), ("MP1", "Z", 2240)]);
        let held = gate("A & B", "\"A\", \"B\"", true, false);
        assert!(held.devices.iter().all(|d| d.width == if d.row == Row::N { 740 } else { 1120 }));
    }
}
