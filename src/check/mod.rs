// Project checks
pub mod predict;
pub mod resistors;
