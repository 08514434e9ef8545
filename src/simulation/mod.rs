pub mod cases;
pub mod deck;
pub mod key;
pub mod measure;
pub mod ngspice;
pub mod run;
pub mod store;
pub mod worker;
