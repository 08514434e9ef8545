pub mod bench;
pub mod figures;
pub mod left_out;
pub mod mapping;
pub mod paths;
pub mod preceding;
pub mod reference;
pub mod unseen;
