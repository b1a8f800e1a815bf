// Sizing and prediction
pub mod accept;
pub mod block;
pub mod dc;
pub mod devices;
pub mod laws;
pub mod lookup;
pub mod nodal;
pub mod predict;
pub mod report;
pub mod run;
pub mod sizes;
