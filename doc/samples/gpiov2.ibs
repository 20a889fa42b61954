| Sample of build/ibis/gpiov2.ibs, written by gadrive write after gadrive netlist
| and gadrive characterise (tt and ss) on 2026-12-20; generated, not edited.
[IBIS Ver]          7.1
[File Name]         gpiov2.ibs
[File Rev]          0.1
[Source]            gadrive: ngspice 45 runs of the sky130A kit netlist
[Notes]
Tables from ngspice runs of the kit netlist sky130_fd_io__top_gpiov2 by
  gadrive. Columns: typ tt 1.80/3.30 V 25 C, min ss 1.60/3.00 V 125 C, max ff
  1.95/3.60 V -40 C.
The pull tables are the driven currents less the driver-off current. The GND
  clamp table is the driver-off current up to VDDIO, held at its VDDIO value
  above; the POWER clamp table is the driver-off current above VDDIO less that
  value.
Linear interpolation of every I-V table is within 1% or 2 uA of the simulated
  current at each interval's mid-point. [Ramp] is the 20 to 80% edge into 50 ohm
  to GND (rising) and to VDDIO (falling).
The input path's ESD nfet (w = 5.4 um, below its model's smallest bin) and the
  nfet_05v0_nvt devices the ss models reject at w = 1.0 um are simulated at the
  nearest accepted width with a fractional m that keeps W*m. With the ESD nfet
  removed and the others as written instead, the tt pull tables move by at most
  8.5e-08 A (pulldown) and 2.63e-06 A (pullup).
|
|------------------------------------------------------------------------------
[Component]         sky130_fd_io__top_gpiov2
[Manufacturer]      SkyWater sky130A open PDK
[Package]
| variable          typ           min           max
R_pkg               0             NA            NA
L_pkg               0             NA            NA
C_pkg               0             NA            NA
|
[Pin]  signal_name  model_name
PAD    PAD          gpiov2_pad
|
[Model Selector]    gpiov2_pad
gpiov2_dm6_fast     DM=110 SLOW=0 OE_N=0
|
|------------------------------------------------------------------------------
[Model]             gpiov2_dm6_fast
| Vector: ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 DM[0]=0 DM[1]=1 DM[2]=1
|   ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=0 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=0
|   HLD_H_N=1 HLD_OVR=0 IB_MODE_SEL=0 INP_DIS=0 OE_N=0 SLOW=0 VTRIP_SEL=0.
| Data pin OUT, enable pin OE_N, pad PAD.
Model_type          I/O
Polarity            Non-Inverting
Enable              Active-Low
| variable          typ           min           max
C_comp              606.399f      603.491f      NA
|
[Temperature Range] 25            125           NA
[Voltage Range]     3.3           3             NA
|
[Pulldown]
| voltage           I(typ)        I(min)        I(max)
-3.6                -78.622m      -57.5491m     NA
-3                  -75.9365m     -54.982m      NA
-2.4                -72.7895m     -52.1578m     NA
-1.8                -68.4129m     -48.543m      NA
-1.2                -60.6851m     -43.8297m     NA
-1.05               -57.9661m     -43.6798m     NA
-900m               -55.3898m     -46.9874m     NA
-825m               -54.6209m     -46.8932m     NA
-750m               -55.0522m     -44.5954m     NA
-700m               -56.6013m     -42.4191m     NA
-650m               -57.5567m     -39.9223m     NA
-600m               -55.4044m     -37.1856m     NA
-450m               -42.4248m     -28.1057m     NA
-300m               -28.5509m     -18.7182m     NA
-150m               -14.438m      -9.35232m     NA
0                   5.48606n      420.204p      NA
37.5m               3.60124m      2.30161m      NA
75m                 7.08921m      4.52961m      NA
150m                13.7331m      8.77003m      NA
225m                19.948m       12.7315m      NA
300m                25.7492m      16.4238m      NA
450m                36.1657m      23.0374m      NA
600m                45.0734m      28.6776m      NA
800m                54.6513m      34.771m       NA
1                   61.4078m      39.2714m      NA
1.2                 65.4512m      42.2476m      NA
1.5                 68.7566m      44.8692m      NA
1.8                 70.7876m      46.5207m      NA
2.4                 73.5339m      48.7223m      NA
3                   75.501m       50.1548m      NA
3.6                 76.903m       51.0964m      NA
4.2                 77.5892m      51.4557m      NA
4.8                 77.5212m      51.2655m      NA
5.4                 78.6231m      51.7212m      NA
6                   82.9398m      54.2769m      NA
6.3                 87.1082m      57.0721m      NA
6.6                 93.1885m      61.1271m      NA
6.9                 101.914m      66.6537m      NA
7.2                 113.529m      73.9388m      NA
|
[Pullup]
| voltage           I(typ)        I(min)        I(max)
-3.6                27.2067m      22.041m       NA
-3                  25.2317m      20.8081m      NA
-2.4                23.1148m      19.5209m      NA
-1.8                20.9083m      18.4849m      NA
-1.65               20.3602m      18.4382m      NA
-1.5                19.8394m      18.7179m      NA
-1.35               19.397m       19.91m        NA
-1.275              19.242m       21.3462m      NA
-1.2                19.1712m      23.72m        NA
-1.15               19.2046m      25.5234m      NA
-1.1                19.3589m      26.6859m      NA
-1.05               19.7071m      26.7681m      NA
-1                  20.3771m      26.0243m      NA
-950m               21.5735m      24.8609m      NA
-900m               23.477m       23.5026m      NA
-850m               25.6064m      22.0078m      NA
-825m               26.2375m      21.1923m      NA
-800m               26.3252m      20.3183m      NA
-750m               25.2063m      18.5197m      NA
-600m               19.6806m      14.116m       NA
-400m               12.6795m      9.03573m      NA
-200m               6.18177m      4.35764m      NA
-100m               3.05725m      2.14259m      NA
0                   41.7444n      -4.88498n     NA
37.5m               -1.12274m     -782.169u     NA
75m                 -2.22193m     -1.54789m     NA
150m                -4.35035m     -3.03055m     NA
300m                -8.33341m     -5.80463m     NA
450m                -11.9625m     -8.33091m     NA
600m                -15.2507m     -10.6178m     NA
900m                -20.8539m     -14.5056m     NA
1.2                 -25.2333m     -17.5303m     NA
1.5                 -28.3905m     -19.7483m     NA
1.8                 -30.4894m     -21.2923m     NA
2.4                 -33.3863m     -23.4551m     NA
3                   -35.6083m     -25.1084m     NA
3.6                 -37.5055m     -26.4503m     NA
4.2                 -38.5759m     -26.8819m     NA
4.8                 -38.7223m     -26.6557m     NA
5.4                 -38.6523m     -26.2812m     NA
6                   -38.5843m     -25.9517m     NA
6.6                 -38.9664m     -25.8938m     NA
7.2                 -40.364m      -26.6559m     NA
|
[GND Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                -3.68422      -3.31322      NA
-3                  -2.89697      -2.53588      NA
-2.4                -2.11339      -1.76376      NA
-1.8                -1.33658      -1.00244      NA
-1.5                -952.829m     -631.125m     NA
-1.2                -575.777m     -278.097m     NA
-1.125              -483.5m       -197.079m     NA
-1.05               -392.564m     -122.809m     NA
-1.0125             -347.742m     -89.8369m     NA
-975m               -303.478m     -61.117m      NA
-956.25m            -281.597m     -48.8177m     NA
-937.5m             -259.914m     -38.1411m     NA
-918.75m            -238.455m     -29.2183m     NA
-900m               -217.253m     -22.0792m     NA
-887.5m             -203.28m      -18.2654m     NA
-875m               -189.453m     -15.1378m     NA
-862.5m             -175.788m     -12.6144m     NA
-850m               -162.305m     -10.6033m     NA
-837.5m             -149.025m     -9.01129m     NA
-825m               -135.976m     -7.75254m     NA
-806.25m            -116.907m     -6.32722m     NA
-787.5m             -98.5632m     -5.28136m     NA
-768.75m            -81.1142m     -4.47073m     NA
-750m               -64.8063m     -3.80359m     NA
-731.25m            -49.9018m     -3.22985m     NA
-712.5m             -36.7432m     -2.72483m     NA
-700m               -29.1136m     -2.42002m     NA
-687.5m             -22.5016m     -2.13822m     NA
-675m               -16.9571m     -1.87813m     NA
-665.625m           -13.4982m     -1.6968m      NA
-656.25m            -10.6117m     -1.52697m     NA
-646.875m           -8.25188m     -1.36844m     NA
-637.5m             -6.35874m     -1.22104m     NA
-628.125m           -4.86455m     -1.08461m     NA
-618.75m            -3.70089m     -958.958u     NA
-609.375m           -2.80403m     -843.855u     NA
-600m               -2.11802m     -739.03u      NA
-590.625m           -1.59672m     -644.153u     NA
-581.25m            -1.20188m     -558.817u     NA
-576.562m           -1.04235m     -519.592u     NA
-571.875m           -903.811u     -482.571u     NA
-567.187m           -783.573u     -447.695u     NA
-562.5m             -679.251u     -414.893u     NA
-557.813m           -588.757u     -384.091u     NA
-553.125m           -510.275u     -355.215u     NA
-548.438m           -442.215u     -328.189u     NA
-543.75m            -383.197u     -302.93u      NA
-539.062m           -332.014u     -279.373u     NA
-534.375m           -287.631u     -257.42u      NA
-529.687m           -249.139u     -236.998u     NA
-525m               -215.754u     -218.023u     NA
-515.625m           -161.686u     -184.128u     NA
-506.25m            -121.029u     -155.098u     NA
-496.875m           -90.4833u     -130.363u     NA
-487.5m             -67.5621u     -109.361u     NA
-475m               -45.6928u     -86.3183u     NA
-462.5m             -30.8645u     -67.9772u     NA
-450m               -20.844u      -53.4403u     NA
-431.25m            -11.5837u     -37.1543u     NA
-412.5m             -6.45989u     -25.7695u     NA
-375m               -2.04337u     -12.3282u     NA
-337.5m             -660.86n      -5.85998u     NA
-300m               -218.936n     -2.76779u     NA
-150m               -2.88658n     -129.979n     NA
0                   -32.2823n     -2.33558n     NA
600m                -666.134p     8.77076n      NA
1.2                 -1.33227n     6.21725n      NA
1.8                 -1.77636n     10.6581n      NA
2.4                 -2.66454n     20.8722n      NA
3                   -2.66454n     23.9808n      NA
3.6                 -3.55271n     23.9808n      NA
|
[POWER Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                2.06694       1.79503       NA
-3                  1.59526       1.32972       NA
-2.4                1.12635       869.355m      NA
-1.8                662.831m      420.53m       NA
-1.65               548.605m      312.717m      NA
-1.5                435.582m      208.962m      NA
-1.35               324.397m      113.287m      NA
-1.3                287.935m      84.7811m      NA
-1.25               251.886m      59.1441m      NA
-1.225              234.049m      47.7565m      NA
-1.2                216.357m      37.5479m      NA
-1.18125            203.197m      30.7706m      NA
-1.1625             190.14m       24.8104m      NA
-1.14375            177.199m      19.7017m      NA
-1.125              164.387m      15.4438m      NA
-1.10625            151.722m      11.9954m      NA
-1.0875             139.221m      9.27815m      NA
-1.075              130.991m      7.82082m      NA
-1.0625             122.851m      6.6078m       NA
-1.05               114.813m      5.6044m       NA
-1.0375             106.885m      4.77826m      NA
-1.025              99.08m        4.09962m      NA
-1.0125             91.4108m      3.54252m      NA
-993.75m            80.1961m      2.88694m      NA
-975m               69.3842m      2.39486m      NA
-956.25m            59.0507m      2.02114m      NA
-937.5m             49.2878m      1.73306m      NA
-918.75m            40.2056m      1.50753m      NA
-900m               31.93m        1.3284m       NA
-881.25m            24.5946m      1.18478m      NA
-862.5m             18.3212m      1.0695m       NA
-850m               14.7709m      1.00615m      NA
-837.5m             11.7348m      952.618u      NA
-825m               9.19932m      908.303u      NA
-812.5m             7.13181m      872.557u      NA
-800m               5.48332m      844.419u      NA
-787.5m             4.19456m      822.013u      NA
-778.125m           3.42612m      807.121u      NA
-768.75m            2.79872m      791.969u      NA
-759.375m           2.2885m       774.904u      NA
-750m               1.87427m      754.648u      NA
-740.625m           1.53797m      730.529u      NA
-731.25m            1.26452m      702.496u      NA
-721.875m           1.04161m      670.928u      NA
-712.5m             859.359u      636.446u      NA
-700m               666.14u       587.201u      NA
-687.5m             516.907u      535.868u      NA
-675m               401.078u      483.974u      NA
-662.5m             310.842u      432.895u      NA
-650m               240.404u      383.654u      NA
-637.5m             185.403u      337.053u      NA
-625m               142.479u      293.625u      NA
-612.5m             109.074u      253.763u      NA
-600m               83.1659u      217.637u      NA
-581.25m            54.9099u      170.503u      NA
-562.5m             35.882u       131.562u      NA
-543.75m            23.2152u      100.105u      NA
-525m               14.8548u      75.1958u      NA
-506.25m            9.4027u       55.8349u      NA
-487.5m             5.89484u      41.0401u      NA
-450m               2.22711u      21.5423u      NA
-412.5m             813.571n      10.9246u      NA
-375m               289.99n       5.36371u      NA
-300m               28.4217n      1.16085u      NA
-150m               9.76996n      47.0735n      NA
0                   0             0             NA
|
[Ramp]
| variable          typ               min               max
dV/dt_r             910.81m/1.84061n  646.702m/3.45304n NA
dV/dt_f             1.54002/5.55127n  1.18665/19.5481n  NA
R_load = 50
|
|------------------------------------------------------------------------------
[End]
