pub mod cdl;
pub mod cells;
pub mod includes;
pub mod kit;
pub mod survey;
pub mod sweep;
