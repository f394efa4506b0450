pub mod audit;
pub mod cache;
pub mod characterise;
pub mod deck;
pub mod diodes;
pub mod gates;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod measure;
pub mod netlist;
pub mod session;
pub mod table;
pub mod unseen;
#[doc(hidden)]
pub mod testing;
pub mod unit;
