pub mod group;
pub mod lef;
pub mod model;
pub mod read;
pub mod write;
