// SKY130 analog layout primitives with their own netlister and tiler

pub mod block;
pub mod cell;
pub mod checks;
pub mod complementary;
pub mod dcfit;
pub mod deepwell;
pub mod describe;
pub mod device;
pub mod geometry;
pub mod loopbreak;
pub mod loopgain;
pub mod mc;
pub mod mirror;
pub mod pattern;
pub mod primitive;
pub mod ratio;
pub mod resistor;
pub mod resistor_array;
pub mod sizing;
pub mod tech;
pub mod tiler;
pub mod views;
