| Sample of build/ibis/gpiov2.ibs, written by gadrive write from the
| characterisation run of 2026-12-20 (tt, ss and ff) that doc/gadrive.md
| section 5 lists; generated, not edited.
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
Vinl and Vinh are the PAD levels at which IN crossed half of VCCD in DC sweeps
  with the driver off, down from VDDIO (Vinl) and up from 0 V (Vinh) in steps of
  10 mV or less, at the vector below; no noise margin is added.
The input path's ESD nfet (w = 5.4 um, below its model's smallest bin) and the
  nfet_05v0_nvt devices the ss models reject at w = 1.0 um are simulated at the
  nearest accepted width with a fractional m that keeps W*m. With the ESD nfet
  removed and the others as written instead, the tt pull tables move by at most
  7.12e-06 A (pulldown) and 1.76e-05 A (pullup).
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
Vinl = 1.315
Vinh = 1.915
| variable          typ           min           max
C_comp              606.399f      603.185f      612.815f
|
[Model Spec]
| variable          typ           min           max
Vinl                1.315         1.235         1.385
Vinh                1.915         1.775         2.015
|
[Temperature Range] 25            125           -40
[Voltage Range]     3.3           3             3.6
|
[Pulldown]
| voltage           I(typ)        I(min)        I(max)
-3.6                -78.6289m     -57.549m      -98.0792m
-3                  -75.9421m     -54.9792m     -95.2684m
-2.4                -72.7948m     -52.1573m     -91.9404m
-1.8                -68.4176m     -48.5429m     -87.1509m
-1.5                -65.1796m     -46.2323m     -83.3199m
-1.2                -60.6886m     -43.8297m     -77.5419m
-1.05               -57.9693m     -43.6802m     -73.7716m
-900m               -55.3933m     -46.9874m     -69.0951m
-825m               -54.6287m     -46.8933m     -66.3717m
-750m               -55.0547m     -44.5954m     -63.4892m
-700m               -56.6045m     -42.4191m     -61.6009m
-650m               -57.5591m     -39.9223m     -59.9432m
-600m               -55.4068m     -37.1856m     -59.1261m
-550m               -51.4376m     -34.2609m     -60.0787m
-500m               -46.989m      -31.213m      -60.6735m
-450m               -42.4266m     -28.1057m     -56.6908m
-300m               -28.5521m     -18.7182m     -38.6758m
-150m               -14.4387m     -9.35232m     -19.7412m
-75m                -7.26639m     -4.67632m     -9.984m
0                   33.4824p      420.204p      37.4965p
37.5m               3.60152m      2.30161m      4.9764m
75m                 7.08959m      4.52961m      9.80092m
150m                13.7338m      8.77003m      19.0053m
225m                19.9491m      12.7313m      27.6342m
300m                25.7507m      16.4238m      35.7066m
450m                36.1681m      23.0374m      50.2455m
600m                45.0765m      28.6776m      62.7027m
800m                54.6557m      34.771m       75.9491m
1                   61.4135m      39.2714m      84.7429m
1.2                 65.4578m      42.2476m      89.5261m
1.5                 68.7639m      44.8692m      93.2093m
1.8                 70.7952m      46.5207m      95.4157m
2.4                 73.5418m      48.7223m      98.3936m
3                   75.5087m      50.1545m      100.601m
3.6                 76.911m       51.0964m      102.391m
4.2                 77.5973m      51.4557m      103.714m
4.8                 77.5293m      51.2658m      103.973m
5.4                 78.6311m      51.7229m      105.899m
6                   82.9479m      54.2799m      112.346m
6.3                 87.1165m      57.0776m      118.452m
6.6                 93.1967m      61.1684m      127.178m
6.9                 101.921m      66.6873m      139.095m
7.2                 113.539m      73.9672m      154.792m
|
[Pullup]
| voltage           I(typ)        I(min)        I(max)
-3.6                27.207m       22.0438m      32.9627m
-3                  25.2322m      20.8082m      30.2689m
-2.4                23.1153m      19.521m       27.358m
-1.8                20.9087m      18.4862m      24.1651m
-1.65               20.3606m      18.4382m      23.3208m
-1.5                19.8397m      18.7179m      22.4345m
-1.35               19.3961m      19.9099m      21.5141m
-1.275              19.2389m      21.3461m      21.0164m
-1.2                19.1758m      23.7198m      20.5242m
-1.15               19.2048m      25.5231m      20.1796m
-1.1                19.3562m      26.6858m      19.8533m
-1.05               19.7083m      26.7681m      19.5533m
-1                  20.369m       26.0243m      19.2478m
-950m               21.5745m      24.8608m      19.0057m
-900m               23.4776m      23.5026m      18.8675m
-850m               25.6084m      22.0078m      18.9157m
-825m               26.2365m      21.1923m      19.0583m
-800m               26.326m       20.3183m      19.3203m
-750m               25.207m       18.5197m      20.3709m
-700m               23.4222m      16.9098m      22.4766m
-650m               21.5401m      15.471m       24.9636m
-625m               20.6056m      14.7865m      25.4776m
-600m               19.6811m      14.116m       25.2814m
-550m               17.867m       12.8036m      23.6388m
-500m               16.0987m      11.5208m      21.4741m
-400m               12.6798m      9.03573m      17.0267m
-200m               6.18194m      4.35764m      8.39273m
-100m               3.05731m      2.14259m      4.1742m
0                   -465.661p     -4.19095n     -3.72529n
37.5m               -1.12283m     -782.173u     -1.54233m
75m                 -2.22205m     -1.54789m     -3.05292m
150m                -4.35055m     -3.03055m     -5.9801m
300m                -8.33378m     -5.80463m     -11.4668m
450m                -11.9631m     -8.33092m     -16.4791m
600m                -15.2514m     -10.6178m     -21.0354m
900m                -20.8549m     -14.5056m     -28.8491m
1.2                 -25.2347m     -17.5303m     -35.0099m
1.5                 -28.3924m     -19.7483m     -39.2885m
1.8                 -30.4915m     -21.2923m     -41.9871m
2.4                 -33.3886m     -23.4551m     -45.652m
3                   -35.6107m     -25.1084m     -48.4443m
3.6                 -37.508m      -26.4503m     -50.8395m
4.2                 -38.579m      -26.8819m     -52.7107m
4.8                 -38.7248m     -26.6557m     -53.2951m
5.4                 -38.6549m     -26.2757m     -53.7193m
6                   -38.587m      -25.9518m     -54.2037m
6.6                 -38.9696m     -25.8942m     -55.2294m
7.2                 -40.3959m     -26.6544m     -57.682m
|
[GND Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                -3.68422      -3.31322      -3.93062
-3                  -2.89697      -2.53588      -3.13766
-2.4                -2.11339      -1.76377      -2.34719
-1.8                -1.33658      -1.00244      -1.56109
-1.5                -952.829m     -631.125m     -1.17109
-1.2                -575.777m     -278.097m     -785.14m
-1.125              -483.5m       -197.079m     -689.722m
-1.05               -392.564m     -122.811m     -594.983m
-1.0125             -347.742m     -89.8369m     -547.89m
-975m               -303.47m      -61.117m      -500.979m
-956.25m            -281.597m     -48.8177m     -477.621m
-937.5m             -259.911m     -38.1411m     -454.316m
-918.75m            -238.447m     -29.2183m     -431.083m
-900m               -217.252m     -22.0792m     -407.932m
-887.5m             -203.28m      -18.2654m     -392.548m
-875m               -189.453m     -15.1378m     -377.207m
-862.5m             -175.788m     -12.6146m     -361.913m
-850m               -162.305m     -10.6033m     -346.671m
-837.5m             -149.025m     -9.01138m     -331.483m
-825m               -135.973m     -7.75246m     -316.356m
-806.25m            -116.906m     -6.32723m     -293.785m
-787.5m             -98.5626m     -5.28136m     -271.385m
-768.75m            -81.1213m     -4.47073m     -249.177m
-750m               -64.8063m     -3.80359m     -227.183m
-731.25m            -49.9018m     -3.22985m     -205.446m
-712.5m             -36.7425m     -2.72483m     -183.993m
-700m               -29.1126m     -2.42002m     -169.882m
-687.5m             -22.5004m     -2.13822m     -155.966m
-675m               -16.9571m     -1.87814m     -142.232m
-665.625m           -13.4978m     -1.69681m     -132.079m
-656.25m            -10.6117m     -1.52697m     -122.063m
-646.875m           -8.2517m      -1.36844m     -112.209m
-637.5m             -6.35871m     -1.22104m     -102.529m
-628.125m           -4.86449m     -1.08461m     -93.0477m
-618.75m            -3.70089m     -958.959u     -83.7919m
-609.375m           -2.80401m     -843.859u     -74.7927m
-600m               -2.11819m     -739.035u     -66.088m
-590.625m           -1.59671m     -644.155u     -57.7223m
-581.25m            -1.20188m     -558.821u     -49.7476m
-576.562m           -1.04235m     -519.591u     -45.9248m
-571.875m           -903.809u     -482.573u     -42.2217m
-567.187m           -783.576u     -447.697u     -38.6495m
-562.5m             -679.249u     -414.894u     -35.2148m
-557.813m           -588.758u     -384.093u     -31.9272m
-553.125m           -510.273u     -355.217u     -28.7948m
-548.438m           -442.217u     -328.191u     -25.8302m
-543.75m            -383.197u     -302.928u     -23.0376m
-539.062m           -332.017u     -279.371u     -20.4269m
-534.375m           -287.632u     -257.42u      -18.0026m
-529.687m           -249.139u     -236.997u     -15.7697m
-525m               -215.753u     -218.024u     -13.73m
-515.625m           -161.686u     -184.128u     -10.2243m
-506.25m            -121.031u     -155.099u     -7.45121m
-501.563m           -104.664u     -142.232u     -6.31511m
-496.875m           -90.4832u     -130.363u     -5.32971m
-492.188m           -78.1998u     -119.429u     -4.48215m
-487.5m             -67.5636u     -109.363u     -3.75694m
-482.812m           -58.3583u     -100.107u     -3.14086m
-478.125m           -50.3944u     -91.6016u     -2.61949m
-473.438m           -43.5105u     -83.7899u     -2.18051m
-468.75m            -37.5592u     -76.6203u     -1.81203m
-464.062m           -32.42u       -70.0468u     -1.5037m
-459.375m           -27.9825u     -64.0207u     -1.24629m
-454.688m           -24.1509u     -58.4991u     -1.03192m
-450m               -20.845u      -53.4411u     -853.604u
-445.312m           -17.9943u     -48.8118u     -705.508u
-440.625m           -15.5346u     -44.576u      -582.64u
-435.937m           -13.4128u     -40.6998u     -480.79u
-431.25m            -11.5837u     -37.1549u     -396.423u
-426.563m           -10.0062u     -33.9143u     -326.581u
-421.875m           -8.64599u     -30.9517u     -268.785u
-417.187m           -7.47218u     -28.2448u     -221u
-412.5m             -6.46053u     -25.7689u     -181.501u
-407.813m           -5.58805u     -23.5109u     -148.878u
-403.125m           -4.83415u     -21.446u      -121.955u
-393.75m            -3.62238u     -17.8398u     -81.5006u
-384.375m           -2.71777u     -14.8332u     -54.1568u
-375m               -2.04326u     -12.3285u     -35.7957u
-365.625m           -1.5382u      -10.2424u     -23.5504u
-356.25m            -1.1599u      -8.5067u      -15.4342u
-337.5m             -661.879n     -5.86017u     -6.57636u
-300m               -219.385n     -2.76888u     -1.17649u
-150m               -3.34694n     -130.414n     -1.5134n
0                   -304.76p      -2.33558n     -328.983p
600m                349.246p      8.96398n      349.246p
1.2                 1.16415n      14.4355n      1.16415n
1.8                 1.62981n      13.9698n      1.62981n
2.4                 2.32831n      17.2295n      2.32831n
3                   2.79397n      30.268n       2.79397n
3.6                 3.25963n      30.268n       3.25963n
|
[POWER Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                2.06694       1.79499       2.24757
-3                  1.59526       1.32972       1.77201
-2.4                1.12635       869.36m       1.29839
-1.8                662.831m      420.553m      828.152m
-1.65               548.605m      312.717m      711.542m
-1.5                435.582m      208.962m      595.561m
-1.35               324.392m      113.287m      480.451m
-1.3                287.935m      84.7811m      442.311m
-1.25               251.885m      59.1443m      404.387m
-1.225              234.048m      47.7569m      385.461m
-1.2                216.35m       37.5504m      366.614m
-1.18125            203.196m      30.7725m      352.503m
-1.1625             190.139m      24.8121m      338.451m
-1.14375            177.199m      19.7032m      324.39m
-1.125              164.386m      15.4449m      310.416m
-1.10625            151.722m      11.9959m      296.443m
-1.0875             139.221m      9.27807m      282.562m
-1.075              130.988m      7.82096m      273.318m
-1.0625             122.851m      6.60781m      264.085m
-1.05               114.813m      5.60445m      254.888m
-1.0375             106.885m      4.77826m      245.733m
-1.025              99.08m        4.09963m      236.591m
-1.0125             91.4101m      3.54252m      227.482m
-993.75m            80.1956m      2.88694m      213.877m
-975m               69.3841m      2.39486m      200.353m
-956.25m            59.0507m      2.02113m      186.919m
-937.5m             49.2878m      1.73307m      173.586m
-918.75m            40.2056m      1.50751m      160.368m
-900m               31.93m        1.32841m      147.28m
-881.25m            24.5944m      1.18478m      134.342m
-862.5m             18.3212m      1.0695m       121.573m
-850m               14.7709m      1.00614m      113.174m
-837.5m             11.7347m      952.62u       104.88m
-825m               9.19931m      908.304u      96.6962m
-812.5m             7.1318m       872.572u      88.6384m
-800m               5.48333m      844.418u      80.7249m
-787.5m             4.19453m      822.013u      72.9758m
-778.125m           3.42609m      807.118u      67.286m
-768.75m            2.79872m      791.982u      61.7138m
-759.375m           2.28849m      774.912u      56.2723m
-750m               1.87427m      754.644u      50.977m
-740.625m           1.53798m      730.529u      45.845m
-731.25m            1.2645m       702.494u      40.8964m
-721.875m           1.04161m      670.933u      36.1522m
-712.5m             859.356u      636.45u       31.6379m
-700m               666.082u      587.211u      26.0202m
-687.5m             516.902u      535.865u      20.9227m
-675m               401.067u      483.98u       16.4083m
-662.5m             310.841u      432.891u      12.5278m
-650m               240.399u      383.656u      9.30379m
-637.5m             185.391u      337.04u       6.72717m
-628.125m           152.224u      304.159u      5.18991m
-618.75m            124.728u      273.23u       3.95465m
-609.375m           101.957u      244.372u      2.98078m
-600m               83.1587u      217.633u      2.22597m
-595.313m           75.0311u      205.055u      1.91782m
-590.625m           67.655u       193.019u      1.64939m
-585.938m           60.9662u      181.499u      1.41625m
-581.25m            54.8963u      170.512u      1.21427m
-576.562m           49.4081u      160.029u      1.03973m
-571.875m           44.4353u      150.052u      889.21u
-567.187m           39.9486u      140.565u      759.696u
-562.5m             35.8815u      131.558u      648.399u
-557.813m           32.2084u      123.032u      552.941u
-553.125m           28.8994u      114.955u      471.164u
-548.438m           25.9029u      107.317u      401.21u
-543.75m            23.2016u      100.099u      341.431u
-539.062m           20.775u       93.2938u      290.397u
-534.375m           18.5869u      86.8924u      246.859u
-529.687m           16.625u       80.8579u      209.752u
-525m               14.849u       75.1941u      178.158u
-520.312m           13.256u       69.8809u      151.253u
-515.625m           11.8329u      64.8848u      128.372u
-506.25m            9.39937u      55.837u       92.3555u
-496.875m           7.44918u      47.9319u      66.3777u
-487.5m             5.88875u      41.0341u      47.6344u
-468.75m            3.63868u      29.8712u      24.4267u
-450m               2.22679u      21.5378u      12.4634u
-412.5m             803.266n      10.9184u      3.19956u
-375m               274.74n       5.36256u      812.579n
-300m               21.8861n      1.17114u      48.8944n
-150m               -6.0536n      37.2529n      -5.58794n
0                   0             0             0
|
[Ramp]
| variable          typ               min               max
dV/dt_r             910.853m/1.84558n 646.703m/3.34039n 1.20378/5.32011n
dV/dt_f             1.54005/5.55166n  1.18665/19.5481n  1.81622/3.42454n
R_load = 50
|
|------------------------------------------------------------------------------
[End]
