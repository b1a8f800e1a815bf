pub mod check;
pub mod circuit;
pub mod design;
pub mod error;
pub mod kit;
pub mod layout;
pub mod spice;
