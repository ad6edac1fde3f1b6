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
    pub nmos_width: Option<i64>,
    pub pmos_width: Option<i64>,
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
                for (key, width) in [("nmos_width", self.nmos_width), ("pmos_width", self.pmos_width)] {
                    match width {
                        None => return Err(format!("missing {}", key)),
                        Some(w) if w <= 0 => return Err(format!("{} must be positive", key)),
                        _ => {}
                    }
                }
                if self.sites.is_some() {
                    return Err("sites is set by the solver for a logic cell".into());
                }
            }
            Kind::Tap | Kind::Fill => {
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
