pub mod ir;
pub mod place;
pub mod route;
pub mod tie;
mod write;

#[cfg(test)]
mod tests;

pub use ir::{Model, Solution};
pub use place::{active_y, column, column_width, columns, fold, joins_rail, lines, Builder, Column, Line, GAP_KINDS};
pub use route::ROUTING_GROUPS;
pub use tie::{fill, tap};

use thresh_cells::{Network, Template};

/// The model of a cell, after folding its wide devices into fingers: the placement, then
/// the routing, which reads the placement's variables.
pub fn build(t: &Template, network: &Network) -> Result<Model, String> {
    build_at(t, network, None)
}

/// The model with at most `sites` sites, and routing tracks only within them.
pub fn build_at(t: &Template, network: &Network, sites: Option<i64>) -> Result<Model, String> {
    built(t, network, sites, |_| ())
}

/// The master of the search by placement: the placement model with the routing estimate as its
/// objective. Its width is pinned by the solver runner.
pub fn master(t: &Template, network: &Network) -> Result<Model, String> {
    built(t, network, None, |builder| {
        builder.m = placement(&builder.m);
        builder.estimate();
    })
}

fn built(t: &Template, network: &Network, sites: Option<i64>, finish: impl FnOnce(&mut Builder)) -> Result<Model, String> {
    let folded = fold(t, network)?;
    let mut builder = Builder::new(t, &folded);
    if let Some(sites) = sites {
        if sites < 1 {
            return Err(format!("{}: a model of {} sites", network.cell, sites));
        }
        builder.max_sites = sites;
    }
    builder.place()?;
    builder.routing()?;
    finish(&mut builder);
    Ok(builder.m)
}

/// The full model with every routing group dropped by name; its least width is a lower bound.
/// Its objective is the width alone.
pub fn placement(full: &Model) -> Model {
    let mut model = full.clone();
    for group in ROUTING_GROUPS {
        model.drop_group(group);
    }
    let width = model.var("width_sites").expect("every model has width_sites");
    model.objective = vec![(width, 1)];
    model.objective_offset = 0;
    model
}
