# Output currents trimmed on the wrong node

The core resistor was first trimmed until the IBCP mirror in benches/bias_dc.sp read 20 uA with its drain at 0.6 V. The IBCP diode sits at only 0.38 V, and the 4u/0.5u mirror with 0.6 V on its drain reads about 13% more than the diode carries because of channel-length modulation. The core therefore ran at 17.6 uA, and the 100 uA diodes carried 87.6 uA (the IBCML mirror read 89.3 uA). The trim now targets the diode currents themselves (20 uA and 100 uA), so the IBCP mirror in the bench reads 22.5 uA at typical and the 100 uA outputs read within 1.5% of the diode current.
