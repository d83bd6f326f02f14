// Views written from the cell database

pub mod gds;
pub mod lef;
pub mod spice;
