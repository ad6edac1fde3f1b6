use crate::network::{FEEDBACK, RESET_NODE, STAGE, VDD, VSS};
use crate::template::KIT;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub kit: String,
    pub nmos: String,
    pub pmos: String,
    pub length: i64,
    /// Cells whose widths z3 and CP-SAT must agree on, by name; some may not be built yet.
    pub core: Option<Vec<String>>,
    #[serde(rename = "cell")]
    pub cells: Vec<CellDesc>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Logic,
    Tap,
    Fill,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDesc {
    pub name: String,
    pub kind: Kind,
    #[serde(default)]
    pub inputs: Vec<String>,
    pub output: Option<String>,
    pub set: Option<String>,
    #[serde(default)]
    pub inverted: bool,
    #[serde(default)]
    pub hysteresis: bool,
    /// Active-low input that resets a state-holding gate to NULL (Z high).
    pub reset: Option<String>,
    pub nmos_width: Option<i64>,
    pub pmos_width: Option<i64>,
    /// Total widths of the inverter that drives the output pin; wider than a window means fingers.
    pub output_nmos_width: Option<i64>,
    pub output_pmos_width: Option<i64>,
    /// Load of the specify delays and the datasheet's sizing point, for char/.
    pub load: Option<String>,
    /// Where the stated load comes from, for the datasheet.
    pub load_note: Option<String>,
    pub sites: Option<i64>,
}

impl Library {
    pub fn load(path: &Path) -> Result<Library, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        Library::parse(&text).map_err(|e| format!("{}: {}", path.display(), e))
    }

    pub fn parse(text: &str) -> Result<Library, String> {
        let library: Library = toml::from_str(text).map_err(|e| e.to_string())?;
        library.validate()?;
        Ok(library)
    }

    /// Lengths and widths must lie on the template's grid.
    pub fn check_grid(&self, grid: i64) -> Result<(), String> {
        if self.length % grid != 0 {
            return Err(format!("length = {} is off the {} nm grid", self.length, grid));
        }
        for cell in &self.cells {
            for (key, width) in cell.widths() {
                if let Some(w) = width {
                    if w % grid != 0 {
                        return Err(format!("cell '{}': {} = {} is off the {} nm grid", cell.name, key, w, grid));
                    }
                }
            }
        }
        Ok(())
    }

    pub fn core(&self) -> Result<&[String], String> {
        self.core.as_deref().ok_or_else(|| "no list of core cells (core = [...])".to_string())
    }

    pub fn cell(&self, name: &str) -> Result<&CellDesc, String> {
        self.cells
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("no cell '{}' in the library", name))
    }

    fn validate(&self) -> Result<(), String> {
        if self.kit != KIT {
            return Err(format!("unknown kit '{}': only {} is supported", self.kit, KIT));
        }
        if self.length <= 0 {
            return Err("length must be positive".into());
        }
        if let Some(core) = &self.core {
            if core.is_empty() {
                return Err("the list of core cells is empty".into());
            }
            let mut seen = std::collections::BTreeSet::new();
            for name in core {
                if !seen.insert(name) {
                    return Err(format!("core cell '{}' is listed twice", name));
                }
            }
        }
        let mut seen = std::collections::BTreeSet::new();
        for cell in &self.cells {
            if !seen.insert(cell.name.clone()) {
                return Err(format!("cell '{}' is listed twice", cell.name));
            }
            cell.validate().map_err(|e| format!("cell '{}': {}", cell.name, e))?;
        }
        Ok(())
    }
}

impl CellDesc {
    pub fn widths(&self) -> [(&'static str, Option<i64>); 4] {
        [
            ("nmos_width", self.nmos_width),
            ("pmos_width", self.pmos_width),
            ("output_nmos_width", self.output_nmos_width),
            ("output_pmos_width", self.output_pmos_width),
        ]
    }

    fn validate(&self) -> Result<(), String> {
        match self.kind {
            Kind::Logic => {
                if self.inputs.is_empty() {
                    return Err("a logic cell needs inputs".into());
                }
                if self.output.is_none() {
                    return Err("a logic cell needs an output".into());
                }
                let set = self.set.as_deref().ok_or("a logic cell needs a set function")?;
                crate::network::Expr::parse(set, &self.inputs)?;
                if self.hysteresis && self.inputs.len() < 2 {
                    return Err("hysteresis needs at least two inputs".into());
                }
                if self.reset.is_some() && !self.hysteresis {
                    return Err("a reset needs hysteresis".into());
                }
                let output = self.output.as_deref().unwrap_or("");
                let reset = self.reset.as_deref();
                if reset.is_some_and(|r| self.inputs.iter().any(|i| i == r) || r == output) {
                    return Err("the reset pin must differ from the other pins".into());
                }
                for name in self.inputs.iter().map(String::as_str).chain([output]).chain(reset) {
                    let internal = name.len() > 1 && name.starts_with('n') && name[1..].chars().all(|c| c.is_ascii_digit());
                    if [VDD, VSS, STAGE, FEEDBACK, RESET_NODE].contains(&name) || internal {
                        return Err(format!("pin name '{}' is taken by a rail or an inner node", name));
                    }
                }
                if self.inputs.iter().any(|i| i == output) || (1..self.inputs.len()).any(|i| self.inputs[..i].contains(&self.inputs[i])) {
                    return Err("pin names must differ".into());
                }
                for (key, width) in [("nmos_width", self.nmos_width), ("pmos_width", self.pmos_width)] {
                    match width {
                        None => return Err(format!("missing {}", key)),
                        Some(w) if w <= 0 => return Err(format!("{} must be positive", key)),
                        _ => {}
                    }
                }
                match (self.output_nmos_width, self.output_pmos_width) {
                    (None, None) => {}
                    (Some(n), Some(p)) => {
                        if n <= 0 || p <= 0 {
                            return Err("output widths must be positive".into());
                        }
                        if self.inverted && !self.hysteresis {
                            return Err("the set network drives the output of a single-stage cell, which has no output stage widths".into());
                        }
                    }
                    _ => return Err("output_nmos_width and output_pmos_width go together".into()),
                }
                if self.sites.is_some() {
                    return Err("sites is set by the solver for a logic cell".into());
                }
            }
            Kind::Tap | Kind::Fill => {
                if self.widths().iter().any(|(_, w)| w.is_some()) {
                    return Err("a tap or fill cell has no devices to size".into());
                }
                if self.set.is_some() || !self.inputs.is_empty() || self.output.is_some() {
                    return Err("a tap or fill cell has no function or pins".into());
                }
                if let Some(s) = self.sites {
                    if s < 1 {
                        return Err("sites must be at least 1".into());
                    }
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = include_str!("../../../cells/library.toml");

    fn edited(from: &str, to: &str) -> Result<Library, String> {
        assert_eq!(TEXT.matches(from).count(), 1, "{} is not in library.toml exactly once", from);
        Library::parse(&TEXT.replace(from, to))
    }

    #[test]
    fn reads_the_library() {
        let library = Library::parse(TEXT).unwrap();
        let inverter = library.cell("INV_X1").unwrap();
        assert_eq!(inverter.kind, Kind::Logic);
        assert_eq!((inverter.nmos_width, inverter.pmos_width), (Some(740), Some(1120)));
        assert_eq!(library.cell("TAP").unwrap().kind, Kind::Tap);
    }

    #[test]
    fn reads_the_core_cells() {
        let library = Library::parse(TEXT).unwrap();
        let core = library.core().unwrap();
        assert_eq!(core.len(), 12);
        assert_eq!((core[0].as_str(), core[11].as_str()), ("INV_X1", "TH33NR_X1"));
        assert!(!core.iter().any(|name| name == "FILL1"));
        assert!(core.iter().any(|name| library.cell(name).is_err()), "a core cell may wait to be built");
    }

    #[test]
    fn refuses_a_bad_core_list() {
        let twice = edited("\"INV_X1\", \"TH22_X1\"", "\"INV_X1\", \"INV_X1\"").unwrap_err();
        assert!(twice.contains("core cell 'INV_X1' is listed twice"), "{}", twice);
        let empty = Library::parse(&TEXT.replacen(&core_line(), "core = []", 1)).unwrap_err();
        assert!(empty.contains("empty"), "{}", empty);
        let missing = Library::parse(&TEXT.replacen(&core_line(), "", 1)).unwrap().core().unwrap_err();
        assert!(missing.contains("no list of core cells"), "{}", missing);
    }

    fn core_line() -> String {
        let line = TEXT.lines().find(|line| line.starts_with("core = [")).expect("library.toml has no core line");
        line.to_string()
    }

    #[test]
    fn refuses_bad_cells() {
        let kit = edited("kit = \"ihp-sg13g2\"", "kit = \"nokit\"").unwrap_err();
        assert!(kit.contains("nokit"), "{}", kit);
        let set = edited("set = \"A\"\ninverted = true", "set = \"A | C\"\ninverted = true").unwrap_err();
        assert!(set.contains("'C'"), "{}", set);
        let pins = edited("name = \"TAP\"\nkind = \"tap\"", "name = \"TAP\"\nkind = \"tap\"\noutput = \"Y\"").unwrap_err();
        assert!(pins.contains("no function or pins"), "{}", pins);
        let sites = edited("sites = 1", "sites = 0").unwrap_err();
        assert!(sites.contains("at least 1"), "{}", sites);
    }

    #[test]
    fn refuses_bad_gates_naming_the_cell() {
        let negative = edited("set = \"A & B\"\ninverted = false", "set = \"A & !B\"\ninverted = false").unwrap_err();
        assert!(negative.contains("cell 'TH22_X1'") && negative.contains("not a positive function"), "{}", negative);
        let unknown = edited("set = \"A & B\"\ninverted = false", "set = \"A & C\"\ninverted = false").unwrap_err();
        assert!(unknown.contains("cell 'TH22_X1'") && unknown.contains("'C', which is not an input"), "{}", unknown);
        let single = edited("set = \"A\"\ninverted = true\nhysteresis = false", "set = \"A\"\ninverted = true\nhysteresis = true")
            .unwrap_err();
        assert!(single.contains("cell 'INV_X1'") && single.contains("hysteresis needs at least two inputs"), "{}", single);
        let reset = edited("inverted = true\nhysteresis = false", "inverted = true\nhysteresis = false\nreset = \"RESET_B\"").unwrap_err();
        assert!(reset.contains("cell 'INV_X1'") && reset.contains("a reset needs hysteresis"), "{}", reset);
        let taken = edited(
            "inputs = [\"A\", \"B\"]\noutput = \"Y\"\nset = \"A & B\"\ninverted = false",
            "inputs = [\"A\", \"Z\"]\noutput = \"Y\"\nset = \"A & Z\"\ninverted = false",
        )
            .unwrap_err();
        assert!(taken.contains("cell 'TH22_X1'") && taken.contains("'Z' is taken"), "{}", taken);
    }

    #[test]
    fn output_widths_go_with_an_output_stage() {
        let buffer = Library::parse(TEXT).unwrap();
        let buffer = buffer.cell("BUF_X2").unwrap();
        assert_eq!((buffer.output_nmos_width, buffer.output_pmos_width), (Some(1480), Some(2240)));
        let single = edited("load = \"4 INV_X1.A\"\n\n[[cell]]\nname = \"BUF_X2\"", "output_nmos_width = 1480\noutput_pmos_width = 2240\nload = \"4 INV_X1.A\"\n\n[[cell]]\nname = \"BUF_X2\"")
            .unwrap_err();
        assert!(single.contains("cell 'INV_X1'") && single.contains("no output stage widths"), "{}", single);
        let alone = edited("output_pmos_width = 2240\n", "").unwrap_err();
        assert!(alone.contains("cell 'BUF_X2'") && alone.contains("go together"), "{}", alone);
        let zero = edited("output_pmos_width = 2240", "output_pmos_width = 0").unwrap_err();
        assert!(zero.contains("must be positive"), "{}", zero);
        let tap = edited("name = \"TAP\"\nkind = \"tap\"", "name = \"TAP\"\nkind = \"tap\"\noutput_nmos_width = 740").unwrap_err();
        assert!(tap.contains("no devices to size"), "{}", tap);
        let grid = edited("output_nmos_width = 1480", "output_nmos_width = 1482").unwrap().check_grid(5).unwrap_err();
        assert!(grid.contains("output_nmos_width = 1482 is off the 5 nm grid"), "{}", grid);
    }
}
