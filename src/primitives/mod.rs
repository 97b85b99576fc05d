//! Devices, contacts and taps that cells are drawn from.

pub mod contact;
pub mod guard_ring;
pub mod mos;
pub mod tap;
