Birch-sieve model parameters: switch leakage and floating pixels of one column at one step
* Every column stands alone on its own BUS source, so each current leaving BUS is read apart. Eight columns
* float all sixteen pixels at one detector current each, 1 pA to 200 pA, with every row switch off. A
* ninth holds its pixels at the bus level, where the row switches carry no channel current, so its
* current is the line's own leakage J. A tenth has row 0 on with no source current, and the last is
* clamped off BUS.

.include $ROOT/benches/detectors.spice

.param bus_level=0.65 clamp_level=0.65 detcom_level=0.40

* SUPPLIES AND LEVELS
vdd VDD 0 {vdd}
vss VSS 0 0
vdetcom DETCOM 0 {detcom_level}
vclamp VCLAMP 0 {clamp_level}
vhold HOLD 0 {bus_level}
vselect_off SELECT_OFF 0 0
vselect_on SELECT_SOURCE 0 {vdd}
rselect_on SELECT_SOURCE SELECT_ON 1k

* FLOATING PIXELS
vbus_float0 BUS_FLOAT0 0 {bus_level}
xfloat0 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT0 PIXEL1_FLOAT0 PIXEL2_FLOAT0 PIXEL3_FLOAT0 PIXEL4_FLOAT0 PIXEL5_FLOAT0 PIXEL6_FLOAT0 PIXEL7_FLOAT0 PIXEL8_FLOAT0 PIXEL9_FLOAT0 PIXEL10_FLOAT0 PIXEL11_FLOAT0 PIXEL12_FLOAT0 PIXEL13_FLOAT0 PIXEL14_FLOAT0 PIXEL15_FLOAT0
+ SELECT_ON SELECT_OFF FLOAT0_LINE BUS_FLOAT0 VCLAMP array_column
dfloat0_0 DETCOM PIXEL0_FLOAT0 bench_detector
ifloat0_0 PIXEL0_FLOAT0 DETCOM 1p
dfloat0_1 DETCOM PIXEL1_FLOAT0 bench_detector
ifloat0_1 PIXEL1_FLOAT0 DETCOM 1p
dfloat0_2 DETCOM PIXEL2_FLOAT0 bench_detector
ifloat0_2 PIXEL2_FLOAT0 DETCOM 1p
dfloat0_3 DETCOM PIXEL3_FLOAT0 bench_detector
ifloat0_3 PIXEL3_FLOAT0 DETCOM 1p
dfloat0_4 DETCOM PIXEL4_FLOAT0 bench_detector
ifloat0_4 PIXEL4_FLOAT0 DETCOM 1p
dfloat0_5 DETCOM PIXEL5_FLOAT0 bench_detector
ifloat0_5 PIXEL5_FLOAT0 DETCOM 1p
dfloat0_6 DETCOM PIXEL6_FLOAT0 bench_detector
ifloat0_6 PIXEL6_FLOAT0 DETCOM 1p
dfloat0_7 DETCOM PIXEL7_FLOAT0 bench_detector
ifloat0_7 PIXEL7_FLOAT0 DETCOM 1p
dfloat0_8 DETCOM PIXEL8_FLOAT0 bench_detector
ifloat0_8 PIXEL8_FLOAT0 DETCOM 1p
dfloat0_9 DETCOM PIXEL9_FLOAT0 bench_detector
ifloat0_9 PIXEL9_FLOAT0 DETCOM 1p
dfloat0_10 DETCOM PIXEL10_FLOAT0 bench_detector
ifloat0_10 PIXEL10_FLOAT0 DETCOM 1p
dfloat0_11 DETCOM PIXEL11_FLOAT0 bench_detector
ifloat0_11 PIXEL11_FLOAT0 DETCOM 1p
dfloat0_12 DETCOM PIXEL12_FLOAT0 bench_detector
ifloat0_12 PIXEL12_FLOAT0 DETCOM 1p
dfloat0_13 DETCOM PIXEL13_FLOAT0 bench_detector
ifloat0_13 PIXEL13_FLOAT0 DETCOM 1p
dfloat0_14 DETCOM PIXEL14_FLOAT0 bench_detector
ifloat0_14 PIXEL14_FLOAT0 DETCOM 1p
dfloat0_15 DETCOM PIXEL15_FLOAT0 bench_detector
ifloat0_15 PIXEL15_FLOAT0 DETCOM 1p

vbus_float1 BUS_FLOAT1 0 {bus_level}
xfloat1 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT1 PIXEL1_FLOAT1 PIXEL2_FLOAT1 PIXEL3_FLOAT1 PIXEL4_FLOAT1 PIXEL5_FLOAT1 PIXEL6_FLOAT1 PIXEL7_FLOAT1 PIXEL8_FLOAT1 PIXEL9_FLOAT1 PIXEL10_FLOAT1 PIXEL11_FLOAT1 PIXEL12_FLOAT1 PIXEL13_FLOAT1 PIXEL14_FLOAT1 PIXEL15_FLOAT1
+ SELECT_ON SELECT_OFF FLOAT1_LINE BUS_FLOAT1 VCLAMP array_column
dfloat1_0 DETCOM PIXEL0_FLOAT1 bench_detector
ifloat1_0 PIXEL0_FLOAT1 DETCOM 2p
dfloat1_1 DETCOM PIXEL1_FLOAT1 bench_detector
ifloat1_1 PIXEL1_FLOAT1 DETCOM 2p
dfloat1_2 DETCOM PIXEL2_FLOAT1 bench_detector
ifloat1_2 PIXEL2_FLOAT1 DETCOM 2p
dfloat1_3 DETCOM PIXEL3_FLOAT1 bench_detector
ifloat1_3 PIXEL3_FLOAT1 DETCOM 2p
dfloat1_4 DETCOM PIXEL4_FLOAT1 bench_detector
ifloat1_4 PIXEL4_FLOAT1 DETCOM 2p
dfloat1_5 DETCOM PIXEL5_FLOAT1 bench_detector
ifloat1_5 PIXEL5_FLOAT1 DETCOM 2p
dfloat1_6 DETCOM PIXEL6_FLOAT1 bench_detector
ifloat1_6 PIXEL6_FLOAT1 DETCOM 2p
dfloat1_7 DETCOM PIXEL7_FLOAT1 bench_detector
ifloat1_7 PIXEL7_FLOAT1 DETCOM 2p
dfloat1_8 DETCOM PIXEL8_FLOAT1 bench_detector
ifloat1_8 PIXEL8_FLOAT1 DETCOM 2p
dfloat1_9 DETCOM PIXEL9_FLOAT1 bench_detector
ifloat1_9 PIXEL9_FLOAT1 DETCOM 2p
dfloat1_10 DETCOM PIXEL10_FLOAT1 bench_detector
ifloat1_10 PIXEL10_FLOAT1 DETCOM 2p
dfloat1_11 DETCOM PIXEL11_FLOAT1 bench_detector
ifloat1_11 PIXEL11_FLOAT1 DETCOM 2p
dfloat1_12 DETCOM PIXEL12_FLOAT1 bench_detector
ifloat1_12 PIXEL12_FLOAT1 DETCOM 2p
dfloat1_13 DETCOM PIXEL13_FLOAT1 bench_detector
ifloat1_13 PIXEL13_FLOAT1 DETCOM 2p
dfloat1_14 DETCOM PIXEL14_FLOAT1 bench_detector
ifloat1_14 PIXEL14_FLOAT1 DETCOM 2p
dfloat1_15 DETCOM PIXEL15_FLOAT1 bench_detector
ifloat1_15 PIXEL15_FLOAT1 DETCOM 2p

vbus_float2 BUS_FLOAT2 0 {bus_level}
xfloat2 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT2 PIXEL1_FLOAT2 PIXEL2_FLOAT2 PIXEL3_FLOAT2 PIXEL4_FLOAT2 PIXEL5_FLOAT2 PIXEL6_FLOAT2 PIXEL7_FLOAT2 PIXEL8_FLOAT2 PIXEL9_FLOAT2 PIXEL10_FLOAT2 PIXEL11_FLOAT2 PIXEL12_FLOAT2 PIXEL13_FLOAT2 PIXEL14_FLOAT2 PIXEL15_FLOAT2
+ SELECT_ON SELECT_OFF FLOAT2_LINE BUS_FLOAT2 VCLAMP array_column
dfloat2_0 DETCOM PIXEL0_FLOAT2 bench_detector
ifloat2_0 PIXEL0_FLOAT2 DETCOM 5p
dfloat2_1 DETCOM PIXEL1_FLOAT2 bench_detector
ifloat2_1 PIXEL1_FLOAT2 DETCOM 5p
dfloat2_2 DETCOM PIXEL2_FLOAT2 bench_detector
ifloat2_2 PIXEL2_FLOAT2 DETCOM 5p
dfloat2_3 DETCOM PIXEL3_FLOAT2 bench_detector
ifloat2_3 PIXEL3_FLOAT2 DETCOM 5p
dfloat2_4 DETCOM PIXEL4_FLOAT2 bench_detector
ifloat2_4 PIXEL4_FLOAT2 DETCOM 5p
dfloat2_5 DETCOM PIXEL5_FLOAT2 bench_detector
ifloat2_5 PIXEL5_FLOAT2 DETCOM 5p
dfloat2_6 DETCOM PIXEL6_FLOAT2 bench_detector
ifloat2_6 PIXEL6_FLOAT2 DETCOM 5p
dfloat2_7 DETCOM PIXEL7_FLOAT2 bench_detector
ifloat2_7 PIXEL7_FLOAT2 DETCOM 5p
dfloat2_8 DETCOM PIXEL8_FLOAT2 bench_detector
ifloat2_8 PIXEL8_FLOAT2 DETCOM 5p
dfloat2_9 DETCOM PIXEL9_FLOAT2 bench_detector
ifloat2_9 PIXEL9_FLOAT2 DETCOM 5p
dfloat2_10 DETCOM PIXEL10_FLOAT2 bench_detector
ifloat2_10 PIXEL10_FLOAT2 DETCOM 5p
dfloat2_11 DETCOM PIXEL11_FLOAT2 bench_detector
ifloat2_11 PIXEL11_FLOAT2 DETCOM 5p
dfloat2_12 DETCOM PIXEL12_FLOAT2 bench_detector
ifloat2_12 PIXEL12_FLOAT2 DETCOM 5p
dfloat2_13 DETCOM PIXEL13_FLOAT2 bench_detector
ifloat2_13 PIXEL13_FLOAT2 DETCOM 5p
dfloat2_14 DETCOM PIXEL14_FLOAT2 bench_detector
ifloat2_14 PIXEL14_FLOAT2 DETCOM 5p
dfloat2_15 DETCOM PIXEL15_FLOAT2 bench_detector
ifloat2_15 PIXEL15_FLOAT2 DETCOM 5p

vbus_float3 BUS_FLOAT3 0 {bus_level}
xfloat3 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT3 PIXEL1_FLOAT3 PIXEL2_FLOAT3 PIXEL3_FLOAT3 PIXEL4_FLOAT3 PIXEL5_FLOAT3 PIXEL6_FLOAT3 PIXEL7_FLOAT3 PIXEL8_FLOAT3 PIXEL9_FLOAT3 PIXEL10_FLOAT3 PIXEL11_FLOAT3 PIXEL12_FLOAT3 PIXEL13_FLOAT3 PIXEL14_FLOAT3 PIXEL15_FLOAT3
+ SELECT_ON SELECT_OFF FLOAT3_LINE BUS_FLOAT3 VCLAMP array_column
dfloat3_0 DETCOM PIXEL0_FLOAT3 bench_detector
ifloat3_0 PIXEL0_FLOAT3 DETCOM 10p
dfloat3_1 DETCOM PIXEL1_FLOAT3 bench_detector
ifloat3_1 PIXEL1_FLOAT3 DETCOM 10p
dfloat3_2 DETCOM PIXEL2_FLOAT3 bench_detector
ifloat3_2 PIXEL2_FLOAT3 DETCOM 10p
dfloat3_3 DETCOM PIXEL3_FLOAT3 bench_detector
ifloat3_3 PIXEL3_FLOAT3 DETCOM 10p
dfloat3_4 DETCOM PIXEL4_FLOAT3 bench_detector
ifloat3_4 PIXEL4_FLOAT3 DETCOM 10p
dfloat3_5 DETCOM PIXEL5_FLOAT3 bench_detector
ifloat3_5 PIXEL5_FLOAT3 DETCOM 10p
dfloat3_6 DETCOM PIXEL6_FLOAT3 bench_detector
ifloat3_6 PIXEL6_FLOAT3 DETCOM 10p
dfloat3_7 DETCOM PIXEL7_FLOAT3 bench_detector
ifloat3_7 PIXEL7_FLOAT3 DETCOM 10p
dfloat3_8 DETCOM PIXEL8_FLOAT3 bench_detector
ifloat3_8 PIXEL8_FLOAT3 DETCOM 10p
dfloat3_9 DETCOM PIXEL9_FLOAT3 bench_detector
ifloat3_9 PIXEL9_FLOAT3 DETCOM 10p
dfloat3_10 DETCOM PIXEL10_FLOAT3 bench_detector
ifloat3_10 PIXEL10_FLOAT3 DETCOM 10p
dfloat3_11 DETCOM PIXEL11_FLOAT3 bench_detector
ifloat3_11 PIXEL11_FLOAT3 DETCOM 10p
dfloat3_12 DETCOM PIXEL12_FLOAT3 bench_detector
ifloat3_12 PIXEL12_FLOAT3 DETCOM 10p
dfloat3_13 DETCOM PIXEL13_FLOAT3 bench_detector
ifloat3_13 PIXEL13_FLOAT3 DETCOM 10p
dfloat3_14 DETCOM PIXEL14_FLOAT3 bench_detector
ifloat3_14 PIXEL14_FLOAT3 DETCOM 10p
dfloat3_15 DETCOM PIXEL15_FLOAT3 bench_detector
ifloat3_15 PIXEL15_FLOAT3 DETCOM 10p

vbus_float4 BUS_FLOAT4 0 {bus_level}
xfloat4 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT4 PIXEL1_FLOAT4 PIXEL2_FLOAT4 PIXEL3_FLOAT4 PIXEL4_FLOAT4 PIXEL5_FLOAT4 PIXEL6_FLOAT4 PIXEL7_FLOAT4 PIXEL8_FLOAT4 PIXEL9_FLOAT4 PIXEL10_FLOAT4 PIXEL11_FLOAT4 PIXEL12_FLOAT4 PIXEL13_FLOAT4 PIXEL14_FLOAT4 PIXEL15_FLOAT4
+ SELECT_ON SELECT_OFF FLOAT4_LINE BUS_FLOAT4 VCLAMP array_column
dfloat4_0 DETCOM PIXEL0_FLOAT4 bench_detector
ifloat4_0 PIXEL0_FLOAT4 DETCOM 20p
dfloat4_1 DETCOM PIXEL1_FLOAT4 bench_detector
ifloat4_1 PIXEL1_FLOAT4 DETCOM 20p
dfloat4_2 DETCOM PIXEL2_FLOAT4 bench_detector
ifloat4_2 PIXEL2_FLOAT4 DETCOM 20p
dfloat4_3 DETCOM PIXEL3_FLOAT4 bench_detector
ifloat4_3 PIXEL3_FLOAT4 DETCOM 20p
dfloat4_4 DETCOM PIXEL4_FLOAT4 bench_detector
ifloat4_4 PIXEL4_FLOAT4 DETCOM 20p
dfloat4_5 DETCOM PIXEL5_FLOAT4 bench_detector
ifloat4_5 PIXEL5_FLOAT4 DETCOM 20p
dfloat4_6 DETCOM PIXEL6_FLOAT4 bench_detector
ifloat4_6 PIXEL6_FLOAT4 DETCOM 20p
dfloat4_7 DETCOM PIXEL7_FLOAT4 bench_detector
ifloat4_7 PIXEL7_FLOAT4 DETCOM 20p
dfloat4_8 DETCOM PIXEL8_FLOAT4 bench_detector
ifloat4_8 PIXEL8_FLOAT4 DETCOM 20p
dfloat4_9 DETCOM PIXEL9_FLOAT4 bench_detector
ifloat4_9 PIXEL9_FLOAT4 DETCOM 20p
dfloat4_10 DETCOM PIXEL10_FLOAT4 bench_detector
ifloat4_10 PIXEL10_FLOAT4 DETCOM 20p
dfloat4_11 DETCOM PIXEL11_FLOAT4 bench_detector
ifloat4_11 PIXEL11_FLOAT4 DETCOM 20p
dfloat4_12 DETCOM PIXEL12_FLOAT4 bench_detector
ifloat4_12 PIXEL12_FLOAT4 DETCOM 20p
dfloat4_13 DETCOM PIXEL13_FLOAT4 bench_detector
ifloat4_13 PIXEL13_FLOAT4 DETCOM 20p
dfloat4_14 DETCOM PIXEL14_FLOAT4 bench_detector
ifloat4_14 PIXEL14_FLOAT4 DETCOM 20p
dfloat4_15 DETCOM PIXEL15_FLOAT4 bench_detector
ifloat4_15 PIXEL15_FLOAT4 DETCOM 20p

vbus_float5 BUS_FLOAT5 0 {bus_level}
xfloat5 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT5 PIXEL1_FLOAT5 PIXEL2_FLOAT5 PIXEL3_FLOAT5 PIXEL4_FLOAT5 PIXEL5_FLOAT5 PIXEL6_FLOAT5 PIXEL7_FLOAT5 PIXEL8_FLOAT5 PIXEL9_FLOAT5 PIXEL10_FLOAT5 PIXEL11_FLOAT5 PIXEL12_FLOAT5 PIXEL13_FLOAT5 PIXEL14_FLOAT5 PIXEL15_FLOAT5
+ SELECT_ON SELECT_OFF FLOAT5_LINE BUS_FLOAT5 VCLAMP array_column
dfloat5_0 DETCOM PIXEL0_FLOAT5 bench_detector
ifloat5_0 PIXEL0_FLOAT5 DETCOM 50p
dfloat5_1 DETCOM PIXEL1_FLOAT5 bench_detector
ifloat5_1 PIXEL1_FLOAT5 DETCOM 50p
dfloat5_2 DETCOM PIXEL2_FLOAT5 bench_detector
ifloat5_2 PIXEL2_FLOAT5 DETCOM 50p
dfloat5_3 DETCOM PIXEL3_FLOAT5 bench_detector
ifloat5_3 PIXEL3_FLOAT5 DETCOM 50p
dfloat5_4 DETCOM PIXEL4_FLOAT5 bench_detector
ifloat5_4 PIXEL4_FLOAT5 DETCOM 50p
dfloat5_5 DETCOM PIXEL5_FLOAT5 bench_detector
ifloat5_5 PIXEL5_FLOAT5 DETCOM 50p
dfloat5_6 DETCOM PIXEL6_FLOAT5 bench_detector
ifloat5_6 PIXEL6_FLOAT5 DETCOM 50p
dfloat5_7 DETCOM PIXEL7_FLOAT5 bench_detector
ifloat5_7 PIXEL7_FLOAT5 DETCOM 50p
dfloat5_8 DETCOM PIXEL8_FLOAT5 bench_detector
ifloat5_8 PIXEL8_FLOAT5 DETCOM 50p
dfloat5_9 DETCOM PIXEL9_FLOAT5 bench_detector
ifloat5_9 PIXEL9_FLOAT5 DETCOM 50p
dfloat5_10 DETCOM PIXEL10_FLOAT5 bench_detector
ifloat5_10 PIXEL10_FLOAT5 DETCOM 50p
dfloat5_11 DETCOM PIXEL11_FLOAT5 bench_detector
ifloat5_11 PIXEL11_FLOAT5 DETCOM 50p
dfloat5_12 DETCOM PIXEL12_FLOAT5 bench_detector
ifloat5_12 PIXEL12_FLOAT5 DETCOM 50p
dfloat5_13 DETCOM PIXEL13_FLOAT5 bench_detector
ifloat5_13 PIXEL13_FLOAT5 DETCOM 50p
dfloat5_14 DETCOM PIXEL14_FLOAT5 bench_detector
ifloat5_14 PIXEL14_FLOAT5 DETCOM 50p
dfloat5_15 DETCOM PIXEL15_FLOAT5 bench_detector
ifloat5_15 PIXEL15_FLOAT5 DETCOM 50p

vbus_float6 BUS_FLOAT6 0 {bus_level}
xfloat6 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT6 PIXEL1_FLOAT6 PIXEL2_FLOAT6 PIXEL3_FLOAT6 PIXEL4_FLOAT6 PIXEL5_FLOAT6 PIXEL6_FLOAT6 PIXEL7_FLOAT6 PIXEL8_FLOAT6 PIXEL9_FLOAT6 PIXEL10_FLOAT6 PIXEL11_FLOAT6 PIXEL12_FLOAT6 PIXEL13_FLOAT6 PIXEL14_FLOAT6 PIXEL15_FLOAT6
+ SELECT_ON SELECT_OFF FLOAT6_LINE BUS_FLOAT6 VCLAMP array_column
dfloat6_0 DETCOM PIXEL0_FLOAT6 bench_detector
ifloat6_0 PIXEL0_FLOAT6 DETCOM 100p
dfloat6_1 DETCOM PIXEL1_FLOAT6 bench_detector
ifloat6_1 PIXEL1_FLOAT6 DETCOM 100p
dfloat6_2 DETCOM PIXEL2_FLOAT6 bench_detector
ifloat6_2 PIXEL2_FLOAT6 DETCOM 100p
dfloat6_3 DETCOM PIXEL3_FLOAT6 bench_detector
ifloat6_3 PIXEL3_FLOAT6 DETCOM 100p
dfloat6_4 DETCOM PIXEL4_FLOAT6 bench_detector
ifloat6_4 PIXEL4_FLOAT6 DETCOM 100p
dfloat6_5 DETCOM PIXEL5_FLOAT6 bench_detector
ifloat6_5 PIXEL5_FLOAT6 DETCOM 100p
dfloat6_6 DETCOM PIXEL6_FLOAT6 bench_detector
ifloat6_6 PIXEL6_FLOAT6 DETCOM 100p
dfloat6_7 DETCOM PIXEL7_FLOAT6 bench_detector
ifloat6_7 PIXEL7_FLOAT6 DETCOM 100p
dfloat6_8 DETCOM PIXEL8_FLOAT6 bench_detector
ifloat6_8 PIXEL8_FLOAT6 DETCOM 100p
dfloat6_9 DETCOM PIXEL9_FLOAT6 bench_detector
ifloat6_9 PIXEL9_FLOAT6 DETCOM 100p
dfloat6_10 DETCOM PIXEL10_FLOAT6 bench_detector
ifloat6_10 PIXEL10_FLOAT6 DETCOM 100p
dfloat6_11 DETCOM PIXEL11_FLOAT6 bench_detector
ifloat6_11 PIXEL11_FLOAT6 DETCOM 100p
dfloat6_12 DETCOM PIXEL12_FLOAT6 bench_detector
ifloat6_12 PIXEL12_FLOAT6 DETCOM 100p
dfloat6_13 DETCOM PIXEL13_FLOAT6 bench_detector
ifloat6_13 PIXEL13_FLOAT6 DETCOM 100p
dfloat6_14 DETCOM PIXEL14_FLOAT6 bench_detector
ifloat6_14 PIXEL14_FLOAT6 DETCOM 100p
dfloat6_15 DETCOM PIXEL15_FLOAT6 bench_detector
ifloat6_15 PIXEL15_FLOAT6 DETCOM 100p

vbus_float7 BUS_FLOAT7 0 {bus_level}
xfloat7 VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_FLOAT7 PIXEL1_FLOAT7 PIXEL2_FLOAT7 PIXEL3_FLOAT7 PIXEL4_FLOAT7 PIXEL5_FLOAT7 PIXEL6_FLOAT7 PIXEL7_FLOAT7 PIXEL8_FLOAT7 PIXEL9_FLOAT7 PIXEL10_FLOAT7 PIXEL11_FLOAT7 PIXEL12_FLOAT7 PIXEL13_FLOAT7 PIXEL14_FLOAT7 PIXEL15_FLOAT7
+ SELECT_ON SELECT_OFF FLOAT7_LINE BUS_FLOAT7 VCLAMP array_column
dfloat7_0 DETCOM PIXEL0_FLOAT7 bench_detector
ifloat7_0 PIXEL0_FLOAT7 DETCOM 200p
dfloat7_1 DETCOM PIXEL1_FLOAT7 bench_detector
ifloat7_1 PIXEL1_FLOAT7 DETCOM 200p
dfloat7_2 DETCOM PIXEL2_FLOAT7 bench_detector
ifloat7_2 PIXEL2_FLOAT7 DETCOM 200p
dfloat7_3 DETCOM PIXEL3_FLOAT7 bench_detector
ifloat7_3 PIXEL3_FLOAT7 DETCOM 200p
dfloat7_4 DETCOM PIXEL4_FLOAT7 bench_detector
ifloat7_4 PIXEL4_FLOAT7 DETCOM 200p
dfloat7_5 DETCOM PIXEL5_FLOAT7 bench_detector
ifloat7_5 PIXEL5_FLOAT7 DETCOM 200p
dfloat7_6 DETCOM PIXEL6_FLOAT7 bench_detector
ifloat7_6 PIXEL6_FLOAT7 DETCOM 200p
dfloat7_7 DETCOM PIXEL7_FLOAT7 bench_detector
ifloat7_7 PIXEL7_FLOAT7 DETCOM 200p
dfloat7_8 DETCOM PIXEL8_FLOAT7 bench_detector
ifloat7_8 PIXEL8_FLOAT7 DETCOM 200p
dfloat7_9 DETCOM PIXEL9_FLOAT7 bench_detector
ifloat7_9 PIXEL9_FLOAT7 DETCOM 200p
dfloat7_10 DETCOM PIXEL10_FLOAT7 bench_detector
ifloat7_10 PIXEL10_FLOAT7 DETCOM 200p
dfloat7_11 DETCOM PIXEL11_FLOAT7 bench_detector
ifloat7_11 PIXEL11_FLOAT7 DETCOM 200p
dfloat7_12 DETCOM PIXEL12_FLOAT7 bench_detector
ifloat7_12 PIXEL12_FLOAT7 DETCOM 200p
dfloat7_13 DETCOM PIXEL13_FLOAT7 bench_detector
ifloat7_13 PIXEL13_FLOAT7 DETCOM 200p
dfloat7_14 DETCOM PIXEL14_FLOAT7 bench_detector
ifloat7_14 PIXEL14_FLOAT7 DETCOM 200p
dfloat7_15 DETCOM PIXEL15_FLOAT7 bench_detector
ifloat7_15 PIXEL15_FLOAT7 DETCOM 200p

* PIXELS HELD AT THE BUS LEVEL
vbus_held BUS_HELD 0 {bus_level}
xheld VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_HELD PIXEL1_HELD PIXEL2_HELD PIXEL3_HELD PIXEL4_HELD PIXEL5_HELD PIXEL6_HELD PIXEL7_HELD PIXEL8_HELD PIXEL9_HELD PIXEL10_HELD PIXEL11_HELD PIXEL12_HELD PIXEL13_HELD PIXEL14_HELD PIXEL15_HELD
+ SELECT_ON SELECT_OFF HELD_LINE BUS_HELD VCLAMP array_column
vheld_0 PIXEL0_HELD HOLD 0
vheld_1 PIXEL1_HELD HOLD 0
vheld_2 PIXEL2_HELD HOLD 0
vheld_3 PIXEL3_HELD HOLD 0
vheld_4 PIXEL4_HELD HOLD 0
vheld_5 PIXEL5_HELD HOLD 0
vheld_6 PIXEL6_HELD HOLD 0
vheld_7 PIXEL7_HELD HOLD 0
vheld_8 PIXEL8_HELD HOLD 0
vheld_9 PIXEL9_HELD HOLD 0
vheld_10 PIXEL10_HELD HOLD 0
vheld_11 PIXEL11_HELD HOLD 0
vheld_12 PIXEL12_HELD HOLD 0
vheld_13 PIXEL13_HELD HOLD 0
vheld_14 PIXEL14_HELD HOLD 0
vheld_15 PIXEL15_HELD HOLD 0

* ROW 0 ON, its detector with no source current
vbus_selected BUS_SELECTED 0 {bus_level}
xselected VDD VSS SELECT_ON SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_SELECTED PIXEL1_SELECTED PIXEL2_SELECTED PIXEL3_SELECTED PIXEL4_SELECTED PIXEL5_SELECTED PIXEL6_SELECTED PIXEL7_SELECTED PIXEL8_SELECTED PIXEL9_SELECTED PIXEL10_SELECTED PIXEL11_SELECTED PIXEL12_SELECTED PIXEL13_SELECTED PIXEL14_SELECTED PIXEL15_SELECTED
+ SELECT_ON SELECT_OFF SELECTED_LINE BUS_SELECTED VCLAMP array_column
dselected_0 DETCOM PIXEL0_SELECTED bench_detector
dselected_1 DETCOM PIXEL1_SELECTED bench_detector
iselected_1 PIXEL1_SELECTED DETCOM 100p
dselected_2 DETCOM PIXEL2_SELECTED bench_detector
iselected_2 PIXEL2_SELECTED DETCOM 100p
dselected_3 DETCOM PIXEL3_SELECTED bench_detector
iselected_3 PIXEL3_SELECTED DETCOM 100p
dselected_4 DETCOM PIXEL4_SELECTED bench_detector
iselected_4 PIXEL4_SELECTED DETCOM 100p
dselected_5 DETCOM PIXEL5_SELECTED bench_detector
iselected_5 PIXEL5_SELECTED DETCOM 100p
dselected_6 DETCOM PIXEL6_SELECTED bench_detector
iselected_6 PIXEL6_SELECTED DETCOM 100p
dselected_7 DETCOM PIXEL7_SELECTED bench_detector
iselected_7 PIXEL7_SELECTED DETCOM 100p
dselected_8 DETCOM PIXEL8_SELECTED bench_detector
iselected_8 PIXEL8_SELECTED DETCOM 100p
dselected_9 DETCOM PIXEL9_SELECTED bench_detector
iselected_9 PIXEL9_SELECTED DETCOM 100p
dselected_10 DETCOM PIXEL10_SELECTED bench_detector
iselected_10 PIXEL10_SELECTED DETCOM 100p
dselected_11 DETCOM PIXEL11_SELECTED bench_detector
iselected_11 PIXEL11_SELECTED DETCOM 100p
dselected_12 DETCOM PIXEL12_SELECTED bench_detector
iselected_12 PIXEL12_SELECTED DETCOM 100p
dselected_13 DETCOM PIXEL13_SELECTED bench_detector
iselected_13 PIXEL13_SELECTED DETCOM 100p
dselected_14 DETCOM PIXEL14_SELECTED bench_detector
iselected_14 PIXEL14_SELECTED DETCOM 100p
dselected_15 DETCOM PIXEL15_SELECTED bench_detector
iselected_15 PIXEL15_SELECTED DETCOM 100p

* CLAMPED OFF BUS
vbus_clamped BUS_CLAMPED 0 {bus_level}
xclamped VDD VSS SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF SELECT_OFF
+ PIXEL0_CLAMPED PIXEL1_CLAMPED PIXEL2_CLAMPED PIXEL3_CLAMPED PIXEL4_CLAMPED PIXEL5_CLAMPED PIXEL6_CLAMPED PIXEL7_CLAMPED PIXEL8_CLAMPED PIXEL9_CLAMPED PIXEL10_CLAMPED PIXEL11_CLAMPED PIXEL12_CLAMPED PIXEL13_CLAMPED PIXEL14_CLAMPED PIXEL15_CLAMPED
+ SELECT_OFF SELECT_ON CLAMPED_LINE BUS_CLAMPED VCLAMP array_column
dclamped_0 DETCOM PIXEL0_CLAMPED bench_detector
iclamped_0 PIXEL0_CLAMPED DETCOM 100p
dclamped_1 DETCOM PIXEL1_CLAMPED bench_detector
iclamped_1 PIXEL1_CLAMPED DETCOM 100p
dclamped_2 DETCOM PIXEL2_CLAMPED bench_detector
iclamped_2 PIXEL2_CLAMPED DETCOM 100p
dclamped_3 DETCOM PIXEL3_CLAMPED bench_detector
iclamped_3 PIXEL3_CLAMPED DETCOM 100p
dclamped_4 DETCOM PIXEL4_CLAMPED bench_detector
iclamped_4 PIXEL4_CLAMPED DETCOM 100p
dclamped_5 DETCOM PIXEL5_CLAMPED bench_detector
iclamped_5 PIXEL5_CLAMPED DETCOM 100p
dclamped_6 DETCOM PIXEL6_CLAMPED bench_detector
iclamped_6 PIXEL6_CLAMPED DETCOM 100p
dclamped_7 DETCOM PIXEL7_CLAMPED bench_detector
iclamped_7 PIXEL7_CLAMPED DETCOM 100p
dclamped_8 DETCOM PIXEL8_CLAMPED bench_detector
iclamped_8 PIXEL8_CLAMPED DETCOM 100p
dclamped_9 DETCOM PIXEL9_CLAMPED bench_detector
iclamped_9 PIXEL9_CLAMPED DETCOM 100p
dclamped_10 DETCOM PIXEL10_CLAMPED bench_detector
iclamped_10 PIXEL10_CLAMPED DETCOM 100p
dclamped_11 DETCOM PIXEL11_CLAMPED bench_detector
iclamped_11 PIXEL11_CLAMPED DETCOM 100p
dclamped_12 DETCOM PIXEL12_CLAMPED bench_detector
iclamped_12 PIXEL12_CLAMPED DETCOM 100p
dclamped_13 DETCOM PIXEL13_CLAMPED bench_detector
iclamped_13 PIXEL13_CLAMPED DETCOM 100p
dclamped_14 DETCOM PIXEL14_CLAMPED bench_detector
iclamped_14 PIXEL14_CLAMPED DETCOM 100p
dclamped_15 DETCOM PIXEL15_CLAMPED bench_detector
iclamped_15 PIXEL15_CLAMPED DETCOM 100p

.control
set num_threads=1
op

* Currents leaving BUS are positive.
let line_leakage = -i(vbus_held)
let column_leakage = -i(vbus_clamped)
let selected_total = -i(vbus_selected)
echo line_leakage = $&line_leakage
echo column_leakage = $&column_leakage
echo selected_total = $&selected_total
echo selected_level = $&v(PIXEL0_SELECTED)
foreach point 0 1 2 3 4 5 6 7
  let level = v(PIXEL0_FLOAT$point)
  let row_leakage = (-i(vbus_float$point) - line_leakage) / 16
  echo pixel_level_$point = $&level
  echo row_leakage_$point = $&row_leakage
end
.endc
.end
