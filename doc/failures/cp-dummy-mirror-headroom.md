# Dummy buffer mirror at the slow corner

The first folded dummy buffer summed its two input pairs into a plain NMOS mirror. The mirror current moved from about 12 uA at 0.3 V to 5 uA at 0.9 V, so the diode side and the output side sat up to 38 mV apart and the mirror and the PMOS pair no longer matched, which left the dummy 1.5 mV below VCP at 0.3 V and 1.4 mV above it at 0.9 V (benches/cp_dummy.sp at ss_1v14_125c, schematic). Cascodes were then added with a wide mirror (4 um by 2 um), but its gate fell to 0.33 V at 5 uA and 125 C, the diode-side cascode went into triode with 44 mV across it, the two mirror drains again differed by 38 mV and the offset rose to 1.6 mV at 0.9 V (same bench and corner). The mirror is now narrow (2 um by 2 um), which lifts its gate to 0.40 to 0.51 V and keeps both cascodes in saturation, and the dummy stays within 0.26 mV of VCP from 0.3 to 0.9 V at every corner and code.
