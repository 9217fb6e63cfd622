pub mod blocks;
pub mod design;
pub mod device;
pub mod layout;
pub mod views;
