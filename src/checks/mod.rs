pub mod bench;
pub mod mapping;
pub mod paths;
pub mod reference;
pub mod unseen;
