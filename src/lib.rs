pub mod blocks;
pub mod design;
pub mod device;
pub mod layout;
pub mod plot;
pub mod size;
pub mod tables;
pub mod views;
