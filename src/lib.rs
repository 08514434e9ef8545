pub mod checks;
pub mod flow;
pub mod kits;
pub mod reports;
pub mod simulation;
pub mod tables;
