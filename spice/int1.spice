.subckt int1 vdd vss vref vcm ib mode rst t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn gp gn cmo cmi x1p x1n

* INPUT RESISTORS RIN
xrinp inp vgp vss rin
xrinn inn vgn vss rin

* FIR DAC
xdac vref vss d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn fir_dac

* C1 BANK, FEEDBACK FROM EACH OUTPUT TO THE OPPOSITE VIRTUAL GROUND
xc1 vdd vss vgp x1n vgn x1p mode rst t2 t1 t0 capbank

* OTA1
* Its gates and CMFB nodes are pins, joined one level up, so that the loop benches can open them.
xota vdd vss gp gn x1p x1n vcm ib mode cmo cmi ota

.ends int1
