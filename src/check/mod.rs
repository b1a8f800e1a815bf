// Project checks
pub mod resistors;
