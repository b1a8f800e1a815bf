// Sizing and prediction
pub mod lookup;
pub mod nodal;
pub mod sizes;
