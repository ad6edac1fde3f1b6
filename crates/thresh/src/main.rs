use std::path::{Path, PathBuf};
use std::process::ExitCode;
use thresh_cells::{Expr, Kind, Library, Network, Template};
use thresh_model::Solution;

const USAGE: &str = "usage: thresh COMMAND [options] [CELL ...]

commands:
  check                     read template.toml and cells/library.toml
  model [--fix VAR=N]... [--drop GROUP]...
                            write build/model/CELL.smt2 and CELL.pbtxt, and the
                            placement model CELL.place.smt2 and CELL.place.pbtxt
  draw                      write build/gds/CELL.gds and build/lef/CELL.lef
  site                      write the site LEF, OpenROAD tracks and tap step
  widths [--allowed N] [--pending FILE]
                            compare the widths that z3 and CP-SAT proved; a cell
                            that z3 left undecided needs a row plan:model:z3:CELL
                            in FILE (signoff/pending)
  netlist                   print the transistor networks as SPICE
  function                  print each logic cell's function as JSON

options:
  --template FILE   (template.toml)
  --library FILE    (cells/library.toml)
  --out DIR         (build)";

struct Args {
    command: String,
    template: PathBuf,
    library: PathBuf,
    out: PathBuf,
    pending: PathBuf,
    fixes: Vec<(String, i64)>,
    drops: Vec<String>,
    allowed: usize,
    cells: Vec<String>,
}

fn parse_args() -> Result<Args, String> {
    let mut argv = std::env::args().skip(1);
    let command = argv.next().ok_or(USAGE)?;
    let mut args = Args {
        command,
        template: "template.toml".into(),
        library: "cells/library.toml".into(),
        out: "build".into(),
        pending: "signoff/pending".into(),
        fixes: Vec::new(),
        drops: Vec::new(),
        allowed: 2,
        cells: Vec::new(),
    };
    while let Some(arg) = argv.next() {
        let mut value = |flag: &str| argv.next().ok_or_else(|| format!("{} needs a value", flag));
        match arg.as_str() {
            "--template" => args.template = value("--template")?.into(),
            "--library" => args.library = value("--library")?.into(),
            "--out" => args.out = value("--out")?.into(),
            "--pending" => args.pending = value("--pending")?.into(),
            "--allowed" => args.allowed = value("--allowed")?.parse().map_err(|_| "--allowed needs a count")?,
            "--fix" => {
                let text = value("--fix")?;
                let (name, number) = text.split_once('=').ok_or_else(|| format!("--fix {}: expected VAR=N", text))?;
                let number = number.parse().map_err(|_| format!("--fix {}: {} is not an integer", text, number))?;
                args.fixes.push((name.to_string(), number));
            }
            "--drop" => args.drops.push(value("--drop")?),
            "-h" | "--help" => return Err(USAGE.into()),
            flag if flag.starts_with('-') => return Err(format!("unknown option {}\n{}", flag, USAGE)),
            cell => args.cells.push(cell.to_string()),
        }
    }
    Ok(args)
}

fn cells_of<'a>(library: &'a Library, args: &Args, kinds: &[Kind]) -> Result<Vec<&'a thresh_cells::CellDesc>, String> {
    if args.cells.is_empty() {
        return Ok(library.cells.iter().filter(|c| kinds.contains(&c.kind)).collect());
    }
    args.cells.iter().map(|name| library.cell(name)).collect()
}

fn create(dir: &Path) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

fn run(args: Args) -> Result<(), String> {
    let template = Template::load(&args.template)?;
    let library = Library::load(&args.library)?;
    library.check_grid(template.grid).map_err(|e| format!("{}: {}", args.library.display(), e))?;
    match args.command.as_str() {
        "check" => {
            println!("{}: {} cells, site {} {} x {} nm", args.library.display(), library.cells.len(), template.site.name, template.site.width, template.site.height);
        }
        "model" => {
            let dir = args.out.join("model");
            create(&dir)?;
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                let network = Network::build(&library, desc)?;
                let mut model = thresh_model::build(&template, &network)?;
                for group in &args.drops {
                    if model.drop_group(group) == 0 {
                        return Err(format!("{}: the model has no group '{}'", desc.name, group));
                    }
                }
                for (name, value) in &args.fixes {
                    model.fix(name, *value)?;
                }
                write(&dir.join(format!("{}.smt2", desc.name)), &model.to_smt2())?;
                write(&dir.join(format!("{}.pbtxt", desc.name)), &model.to_pbtxt())?;
                let place = thresh_model::placement(&model);
                write(&dir.join(format!("{}.place.smt2", desc.name)), &place.to_smt2())?;
                write(&dir.join(format!("{}.place.pbtxt", desc.name)), &place.to_pbtxt())?;
                println!("{}: {} variables, {} constraints in {} groups", desc.name, model.vars.len(), model.constraints.len(), model.groups().len());
            }
        }
        "draw" => {
            let (gds, lef) = (args.out.join("gds"), args.out.join("lef"));
            create(&gds)?;
            create(&lef)?;
            for desc in cells_of(&library, &args, &[Kind::Logic, Kind::Tap, Kind::Fill])? {
                let layout = match desc.kind {
                    Kind::Logic => {
                        let network = Network::build(&library, desc)?;
                        let solution = Solution::load(&args.out.join("solve").join(format!("{}.cpsat.json", desc.name)))?;
                        thresh_layout::draw_logic(&template, &network, &solution)?
                    }
                    Kind::Tap => {
                        if desc.sites.is_some_and(|s| s != template.tap.sites) {
                            return Err(format!("{}: sites differs from tap.sites in the template", desc.name));
                        }
                        thresh_layout::draw_tap(&template, &desc.name)?
                    }
                    Kind::Fill => thresh_layout::draw_fill(&template, &desc.name, desc.sites.unwrap_or(1)),
                };
                thresh_layout::write_gds(&layout, &gds.join(format!("{}.gds", desc.name)))?;
                thresh_layout::write_lef(&layout, &lef.join(format!("{}.lef", desc.name)))?;
                println!("{}: {} sites, {} x {} nm", desc.name, layout.width / template.site.width, layout.width, layout.height);
            }
        }
        "site" => {
            let (lef, flow) = (args.out.join("lef"), args.out.join("flow"));
            create(&lef)?;
            create(&flow)?;
            write(&lef.join(format!("{}.lef", template.site.name)), &thresh_layout::site_lef(&template)?)?;
            write(&flow.join("make_tracks.tcl"), &thresh_layout::tracks_tcl(&template))?;
            let taps: Vec<&str> = library.cells.iter().filter(|c| c.kind == Kind::Tap).map(|c| c.name.as_str()).collect();
            let [tap] = taps[..] else {
                return Err(format!("{}: the flow needs exactly one tap cell, not {}", args.library.display(), taps.len()));
            };
            write(&flow.join("tapcell.tcl"), &thresh_layout::tapcell_tcl(&template, tap))?;
        }
        "widths" => {
            let dir = args.out.join("solve");
            let open = open_rows(&args.pending, "plan:model:z3:")?;
            let mut disagree = Vec::new();
            let mut undecided = Vec::new();
            println!("{:<12} {:>5} {:>4} {:<28} {:>5} {:<28}", "cell", "bound", "z3", "proven by", "cpsat", "proven by");
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                let cpsat = Proof::load(&dir.join(format!("{}.cpsat.json", desc.name)))?;
                let z3_path = dir.join(format!("{}.z3.json", desc.name));
                let listed = open.contains(&desc.name);
                if let Some(width) = Proof::undecided(&z3_path)? {
                    if !listed {
                        return Err(format!(
                            "{}: z3 is undecided at {} sites and {} has no row plan:model:z3:{}",
                            desc.name,
                            width,
                            args.pending.display(),
                            desc.name
                        ));
                    }
                    println!("{:<12} {:>5} {:>4} {:<28} {:>5} {:<28}", desc.name, cpsat.bound, "-", format!("undecided at {} sites (open)", width), cpsat.width, cpsat.proof);
                    undecided.push(desc.name.clone());
                    continue;
                }
                let z3 = Proof::load(&z3_path)?;
                if listed {
                    return Err(format!("{}: z3 decided the width, so the row plan:model:z3:{} must go", desc.name, desc.name));
                }
                if z3.bound != cpsat.bound {
                    return Err(format!("{}: placement bounds differ, z3 {} and cpsat {} sites", desc.name, z3.bound, cpsat.bound));
                }
                println!("{:<12} {:>5} {:>4} {:<28} {:>5} {:<28}", desc.name, z3.bound, z3.width, z3.proof, cpsat.width, cpsat.proof);
                if z3.width != cpsat.width {
                    disagree.push(format!("{}: z3 {} sites, cpsat {} sites", desc.name, z3.width, cpsat.width));
                }
            }
            for line in &disagree {
                println!("disagree: {}", line);
            }
            if !undecided.is_empty() {
                println!("undecided by z3, open in {}: {}", args.pending.display(), undecided.join(", "));
            }
            if disagree.len() > args.allowed {
                return Err(format!("{} cells disagree, at most {} may", disagree.len(), args.allowed));
            }
        }
        "netlist" => {
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                print!("{}", Network::build(&library, desc)?.spice());
            }
        }
        "function" => {
            let mut cells = Vec::new();
            for desc in cells_of(&library, &args, &[Kind::Logic])? {
                let set = Expr::parse(desc.set.as_deref().unwrap_or(""), &desc.inputs)?;
                let pins: Vec<String> = desc.inputs.iter().chain(desc.reset.iter()).cloned().collect();
                let level = |bits: u32, name: &str| bits >> pins.iter().position(|p| p == name).unwrap() & 1 == 1;
                let released = |bits: u32| desc.reset.as_deref().map_or(true, |r| level(bits, r));
                let vectors = 0..1u32 << pins.len();
                let set_true: Vec<u32> = vectors.clone().filter(|&bits| set.eval(&|name: &str| level(bits, name)) && released(bits)).collect();
                // NULL on every input, or the active-low reset asserted
                let reset_true: Vec<u32> = if desc.hysteresis {
                    vectors.filter(|&bits| !released(bits) || desc.inputs.iter().all(|i| !level(bits, i))).collect()
                } else {
                    vectors.filter(|bits| !set_true.contains(bits)).collect()
                };
                cells.push(serde_json::json!({
                    "name": desc.name,
                    "inputs": pins,
                    "output": desc.output,
                    "inverted": desc.inverted,
                    "hysteresis": desc.hysteresis,
                    "set": set.liberty(),
                    "set_true": set_true,
                    "reset_true": reset_true,
                    "load": desc.load,
                    "load_note": desc.load_note,
                }));
            }
            println!("{}", serde_json::to_string_pretty(&serde_json::json!({ "cells": cells })).map_err(|e| e.to_string())?);
        }
        other => return Err(format!("unknown command '{}'\n{}", other, USAGE)),
    }
    Ok(())
}

/// A width with its proof, as solve/solve_cell.py reports it.
struct Proof {
    width: i64,
    bound: i64,
    proof: String,
}

/// Cells named by the open rows of the pending list that start with `prefix`.
fn open_rows(path: &Path, prefix: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    Ok(text
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix(prefix))
        .map(str::to_string)
        .collect())
}

impl Proof {
    /// The width at which a solver stopped at its limit, if its report says so.
    fn undecided(path: &Path) -> Result<Option<i64>, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        if json.get("status").and_then(|s| s.as_str()) != Some("undecided") {
            return Ok(None);
        }
        json.get("undecided_at")
            .and_then(|w| w.as_i64())
            .map(Some)
            .ok_or_else(|| format!("{}: an undecided report names no width", path.display()))
    }

    fn load(path: &Path) -> Result<Proof, String> {
        let solution = Solution::load_width(path)?;
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let bound = json.get("bound").and_then(|b| b.as_i64()).ok_or_else(|| format!("{}: no placement bound", path.display()))?;
        let proof = json.get("proof").and_then(|p| p.as_str()).ok_or_else(|| format!("{}: no proof", path.display()))?;
        let below: Vec<i64> = json
            .get("infeasible_at")
            .and_then(|p| p.as_array())
            .ok_or_else(|| format!("{}: no list of infeasible widths", path.display()))?
            .iter()
            .map(|w| w.as_i64().ok_or_else(|| format!("{}: an infeasible width is not an integer", path.display())))
            .collect::<Result<_, _>>()?;
        if solution.width_sites < bound {
            return Err(format!("{}: {} sites is below the placement bound of {}", path.display(), solution.width_sites, bound));
        }
        if below != (bound..solution.width_sites).collect::<Vec<_>>() {
            return Err(format!(
                "{}: {} sites above the bound of {} needs each narrower width proven infeasible, not {:?}",
                path.display(),
                solution.width_sites,
                bound,
                below
            ));
        }
        Ok(Proof { width: solution.width_sites, bound, proof: proof.to_string() })
    }
}

fn main() -> ExitCode {
    match parse_args().and_then(run) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("thresh: {}", e);
            ExitCode::FAILURE
        }
    }
}
