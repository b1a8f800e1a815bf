// Sizing and prediction
pub mod devices;
pub mod lookup;
pub mod nodal;
