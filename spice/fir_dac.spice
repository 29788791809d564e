.subckt fir_dac vref vss d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn

* TAP F0, 3 UNITS A SIDE
xf0_1p vref vss d0 vgp dac_unit
xf0_1n vref vss d0b vgn dac_unit
xf0_2p vref vss d0 vgp dac_unit
xf0_2n vref vss d0b vgn dac_unit
xf0_3p vref vss d0 vgp dac_unit
xf0_3n vref vss d0b vgn dac_unit

* TAP F1, 3 UNITS A SIDE
xf1_1p vref vss d1 vgp dac_unit
xf1_1n vref vss d1b vgn dac_unit
xf1_2p vref vss d1 vgp dac_unit
xf1_2n vref vss d1b vgn dac_unit
xf1_3p vref vss d1 vgp dac_unit
xf1_3n vref vss d1b vgn dac_unit

* TAP F2, 3 UNITS A SIDE
xf2_1p vref vss d2 vgp dac_unit
xf2_1n vref vss d2b vgn dac_unit
xf2_2p vref vss d2 vgp dac_unit
xf2_2n vref vss d2b vgn dac_unit
xf2_3p vref vss d2 vgp dac_unit
xf2_3n vref vss d2b vgn dac_unit

* TAP F3, 1 UNIT A SIDE
xf3_1p vref vss d3 vgp dac_unit
xf3_1n vref vss d3b vgn dac_unit

.ends fir_dac
