Birch-sieve test diode: the kit's pd2nw at the selected pixel's reverse bias, and its forward voltage at 1 nA
* The 0.45 x 0.45 um diode planned for every pixel, its anode at the bus level of step 5 (0.65 V, 250 mV
* above DETCOM) and its N-well at TESTK, held at VDD through 1 kOhm as in every read. The kit's low-Vt
* variant of the same size sits beside it as the candidate with less leakage.

* SUPPLIES AND LEVELS
vpixel PIXEL_DRIVE 0 0.65
vtestk TESTK_SOURCE 0 {vdd}
rtestk TESTK_SOURCE TESTK 1k

* REVERSE
* The kit's card gives the diode a series resistance far below an ohm on the anode side, so a current
* read through the anode is lost in rounding. Each side has its own sense source to show it.
vanode PIXEL_DRIVE ANODE 0
vcathode TESTK CATHODE 0
xreverse ANODE CATHODE sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8
vcathode_lvt TESTK CATHODE_LVT 0
xreverse_lvt PIXEL_DRIVE CATHODE_LVT sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.2025 perim=1.8

* FORWARD
* Anode on ground and cathode swept down, so the current is read on the cathode side.
vforward 0 FORWARD_CATHODE 0
xforward 0 FORWARD_CATHODE sky130_fd_pr__diode_pd2nw_05v5 area=0.2025 perim=1.8

.control
set num_threads=1
op
* Reverse current from TESTK into the pixel. gmin (1e-15 S) across the junction is in both figures.
let reverse = v(CATHODE) - v(ANODE)
let leakage = i(vcathode) * 1e15
let junction = -@d.xreverse.dsky130_fd_pr__diode_pd2nw_05v5[id] * 1e15
let anode_side = -i(vanode) * 1e15
let gmin_share = reverse * 1e-15 * 1e15
echo reverse_bias_v = $&reverse
echo kit_diode_leakage_fa = $&leakage
echo kit_diode_junction_fa = $&junction
echo kit_diode_anode_side_fa = $&anode_side
echo gmin_share_fa = $&gmin_share
let leakage_lvt = i(vcathode_lvt) * 1e15
echo lvt_diode_leakage_fa = $&leakage_lvt

dc vforward 0.1 0.9 1m
meas dc forward_1na_v when i(vforward)=-1n
let testk_level = 0.65 - forward_1na_v
echo testk_for_1na_v = $&testk_level
.endc
.end
