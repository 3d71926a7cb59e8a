Birch-sieve test diode: the planned low-Vt pd2nw at a pixel's reverse bias, and its forward drop at 1 nA
* The 0.45 x 0.45 um pd2nw_05v5_lvt planned for every pixel, its anode at the bus level of step 5
* (0.65 V, 250 mV above DETCOM) and its N-well at TESTK, held at VDD through 1 kOhm as in every read.
* The plain pd2nw_05v5 of the same size sits beside it for comparison.

* SUPPLIES AND LEVELS
vpixel PIXEL 0 0.65
vtestk TESTK_SOURCE 0 {vdd}
rtestk TESTK_SOURCE TESTK 1k

* REVERSE
* Every current is read on the N-well side. In the kit's combined model library, which the sign-off
* loads, the card's rs is 600e-12 Ohm over the area in um2, so at 0.2025 um2 about 3 nOhm sits on the
* anode side, and a current read through the anode is lost in rounding against its 3.4e8 S. The kit's
* libs.tech/ngspice card has rs = 600 Ohm over the area, 2.96 kOhm here.
vcathode_lvt TESTK CATHODE_LVT 0
xreverse_lvt PIXEL CATHODE_LVT sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.2025 perim=1.8
vcathode TESTK CATHODE 0
xreverse PIXEL CATHODE sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8

* FORWARD
* Anodes on ground and the N-well swept down, so neither anode floats.
vforward 0 FORWARD 0
vforward_lvt FORWARD FORWARD_LVT 0
xforward_lvt 0 FORWARD_LVT sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.2025 perim=1.8
vforward_plain FORWARD FORWARD_PLAIN 0
xforward 0 FORWARD_PLAIN sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8

.control
set num_threads=1
op

* Current from TESTK into the pixel. gmin (1e-15 S) across each junction is in both figures.
let reverse = v(TESTK) - v(PIXEL)
let gmin_share = reverse * 1e-15 * 1e15
let lvt_leakage = i(vcathode_lvt) * 1e15
let plain_leakage = i(vcathode) * 1e15
echo reverse_bias_v = $&reverse
echo gmin_share_fa = $&gmin_share
echo lvt_leakage_fa = $&lvt_leakage
echo plain_leakage_fa = $&plain_leakage

dc vforward 0.1 0.9 1m
meas dc lvt_forward_1na_v when i(vforward_lvt)=-1n
meas dc plain_forward_1na_v when i(vforward_plain)=-1n

* Test reads set TESTK one forward drop below the bus level of step 7 (0.75 V).
let testk_step7 = 0.75 - lvt_forward_1na_v
echo testk_step7_v = $&testk_step7
.endc
.end
