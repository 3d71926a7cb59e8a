Birch-sieve floating pixel with its test diode: one pixel of the array at 100 pA, every switch off
* A bench detector carries 100 pA into DETCOM, its row switch is off to BUS at the step-5 level and the
* pixel's pd2nw_05v5_lvt (0.45 x 0.45 um) has its N-well on TESTK at VDD through 1 kOhm. Without the test
* diode the pixel settles where the detector diode carries the source current less the femtoamps of the
* switch, 0.238 V below DETCOM at tt.

.include $ROOT/benches/detectors.spice

* SUPPLIES AND LEVELS
vdd VDD 0 {vdd}
vdetcom DETCOM 0 0.40
vbus BUS 0 0.65
vrow ROW 0 0
rtestk VDD TESTK 1k
vsense TESTK CATHODE 0

* PIXEL
ddetector DETCOM PIXEL bench_detector
idetector PIXEL DETCOM 100p
xswitch BUS ROW PIXEL 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtest PIXEL CATHODE sky130_fd_pr__diode_pd2nw_05v5_lvt area=0.2025 perim=1.8

.control
set num_threads=1
op

* The detector diode must carry 100 pA less a few femtoamps.
let detector_diode = @ddetector[id] * 1e12
* The test diode's current is read on its N-well side, where the card puts no series resistance.
let test_diode = i(vsense) * 1e15
echo pixel_level_v = $&v(PIXEL)
echo detector_diode_pa = $&detector_diode
echo test_diode_fa = $&test_diode
.endc
.end
