known loop: the gate break of the loop benches on an amplifier whose loop gain is known
* The amplifier is -1e4 / (1 + s / (2 pi 10 kHz)), its output drives the break through 1 kOhm, and
* the forward side is 1 pF, so the loop gain is the amplifier's times 1 / (1 + s 1 kOhm 1 pF).
eamp a 0 gp 0 -1e4
rpole a b 1
cpole b 0 15.9154943e-6
ebuffer c 0 b 0 1
rsource c vgp 1k
cload gp 0 1p

* BREAK, AS IN INT1_LOOP AND INT2_LOOP
vretp vgp jp 0
vinjp jp kp dc 0 ac 0
iinjp 0 jp dc 0 ac 0
lopenp kp gp 1e-12

.control
set wr_singlescale
alter vinjp ac = 1
ac dec 20 100 2g
wrdata known_v.txt v(vgp) v(gp)
alter vinjp ac = 0
alter iinjp ac = 1
ac dec 20 100 2g
wrdata known_i.txt i(vretp) i(vinjp)
.endc
.end
