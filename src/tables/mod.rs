pub mod grid;
pub mod interp;
pub mod liberty;
pub mod libread;
pub mod table;
