pub mod corner;
pub mod driver_on;
pub mod plot;
pub mod rules;
pub mod select;
