.subckt comp_dac vref vss dc dcb vgp vgn

* COMPENSATION TAP KC, 3 UNITS A SIDE
xkc_1p vref vss dc vgp dac_unit
xkc_1n vref vss dcb vgn dac_unit
xkc_2p vref vss dc vgp dac_unit
xkc_2n vref vss dcb vgn dac_unit
xkc_3p vref vss dc vgp dac_unit
xkc_3n vref vss dcb vgn dac_unit

.ends comp_dac
