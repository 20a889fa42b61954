| Sample of build/ibis/gpiov2.ibs, written by gadrive write in the
| clean-clone CI run of commit d767afc (tt, ss and ff, 2026-12-20);
| generated, not edited.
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
  3.35e-06 A (pulldown) and 6.31e-06 A (pullup).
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
-1.8                -68.4177m     -48.543m      -87.151m
-1.275              -61.9457m     -44.3591m     -79.2078m
-1.05               -57.97m       -43.6802m     -73.7717m
-862.5m             -54.9398m     -47.3364m     -67.7598m
-787.5m             -54.6026m     -45.9197m     -64.9399m
-646.875m           -57.519m      -39.7579m     -59.8611m
-581.25m            -54.0278m     -36.1077m     -59.2456m
-506.25m            -47.5543m     -31.5983m     -60.8511m
-459.375m           -43.2859m     -28.6907m     -57.6697m
-215.625m           -20.6475m     -13.4466m     -28.1145m
-42.1875m           -4.09971m     -2.63069m     -5.64597m
0                   33.4824p      569.897n      39.1836p
28.125m             2.71186m      1.73316m      3.74665m
75m                 7.08959m      4.52961m      9.80092m
150m                13.7338m      8.77003m      19.0053m
262.5m              22.9007m      14.6107m      31.7389m
412.5m              33.7081m      21.4777m      46.8076m
600m                45.0765m      28.6776m      62.7027m
825m                55.6614m      35.4209m      77.3058m
1.05                62.6464m      40.1482m      86.2415m
1.425               68.1104m      44.3419m      92.4925m
2.025               71.9607m      47.4664m      96.6755m
2.625               74.3469m      49.3332m      99.2813m
3.225               76.1011m      50.5555m      101.317m
3.825               77.3112m      51.3107m      102.961m
4.425               77.5352m      51.3763m      103.779m
5.025               77.7147m      51.3492m      104.398m
5.625               79.7467m      52.3616m      107.611m
6.1875              85.3572m      55.8948m      115.884m
6.7125              96.1362m      63.0157m      131.242m
7.2                 113.539m      73.9416m      154.792m
|
[Pullup]
| voltage           I(typ)        I(min)        I(max)
-3.6                27.2074m      22.0413m      32.9627m
-3                  25.2322m      20.8082m      30.2689m
-2.4                23.1152m      19.5207m      27.3384m
-1.8                20.9087m      18.4862m      24.166m
-1.5                19.8397m      18.7179m      22.436m
-1.35               19.3974m      19.9099m      21.5244m
-1.275              19.2423m      21.3467m      21.0166m
-1.11563            19.2995m      26.4352m      19.9501m
-1.05               19.7075m      26.7681m      19.5389m
-965.625m           21.1294m      25.252m       19.064m
-834.375m           26.0609m      21.5048m      18.9989m
-787.5m             26.1742m      19.8647m      19.506m
-731.25m            24.568m       17.8893m      21.0233m
-646.875m           21.4228m      15.3845m      25.0674m
-609.375m           20.0265m      14.3661m      25.4278m
-543.75m            17.6436m      12.6417m      23.3802m
-281.25m            8.77654m      6.21526m      11.8621m
-89.0625m           2.7197m       1.90473m      3.71564m
-4.6875m            141.9u        98.8818u      194.823u
23.4375m            -704.541u     -490.793u     -967.695u
117.188m            -3.43091m     -2.38997m     -4.71502m
281.25m             -7.8562m      -5.47208m     -10.8083m
487.5m              -12.8166m     -8.92476m     -17.6602m
750m                -18.2113m     -12.6734m     -25.1532m
1.0875              -23.7314m     -16.4934m     -32.8942m
1.425               -27.7224m     -19.2666m     -38.4104m
1.95                -31.3235m     -21.9116m     -43.0448m
2.55                -33.987m      -23.9014m     -46.4031m
3.15                -36.1093m     -25.4752m     -49.0717m
3.75                -37.9445m     -26.664m      -51.3977m
4.35                -38.6444m     -26.8531m     -52.8883m
4.95                -38.7212m     -26.5659m     -53.4089m
5.55                -38.626m      -26.1845m     -53.8221m
6.15                -38.62m       -25.8999m     -54.3827m
6.75                -39.196m      -25.9662m     -55.6616m
7.2                 -40.3688m     -26.6544m     -57.682m
|
[GND Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                -3.68422      -3.31322      -3.93062
-3                  -2.89697      -2.53588      -3.13766
-2.4                -2.11339      -1.76377      -2.34719
-1.8                -1.33658      -1.00244      -1.56109
-1.3125             -716.002m     -406.729m     -929.211m
-1.13438            -494.968m     -206.913m     -701.616m
-1.04531            -386.935m     -118.501m     -589.087m
-998.438m           -331.071m     -78.4919m     -530.278m
-965.625m           -292.514m     -54.7753m     -489.297m
-942.188m           -265.315m     -40.6496m     -460.136m
-923.438m           -243.797m     -31.2808m     -436.885m
-904.688m           -222.527m     -23.7m        -413.712m
-885.938m           -201.543m     -17.8385m     -390.628m
-871.875m           -186.021m     -14.454m      -373.379m
-857.813m           -170.709m     -11.8055m     -356.191m
-843.75m            -155.638m     -9.76055m     -339.07m
-829.688m           -140.841m     -8.19063m     -322.021m
-810.938m           -121.612m     -6.6411m      -299.416m
-792.188m           -103.072m     -5.51609m     -276.971m
-768.75m            -81.1213m     -4.47073m     -249.177m
-735.938m           -53.478m      -3.36616m     -210.853m
-712.5m             -36.743m      -2.72483m     -183.992m
-693.75m            -25.6762m     -2.27634m     -162.905m
-679.688m           -18.9102m     -1.97319m     -147.354m
-666.797m           -13.8985m     -1.71875m     -133.34m
-655.078m           -10.289m      -1.50645m     -120.823m
-644.531m           -7.73742m     -1.33047m     -109.771m
-633.984m           -5.75539m     -1.16852m     -98.9475m
-624.609m           -4.39301m     -1.03616m     -89.547m
-615.234m           -3.33649m     -914.492u     -80.3832m
-605.859m           -2.52482m     -803.283u     -71.4897m
-596.484m           -1.90559m     -702.31u      -62.9063m
-587.109m           -1.43558m     -611.059u     -54.6801m
-578.906m           -1.11931m     -538.926u     -47.818m
-570.703m           -872.138u     -473.655u     -41.3169m
-562.5m             -679.252u     -414.894u     -35.2136m
-554.297m           -528.861u     -362.26u      -29.5638m
-546.094m           -411.656u     -315.348u     -24.4121m
-537.891m           -320.321u     -273.736u     -19.8031m
-529.687m           -249.138u     -236.998u     -15.7697m
-521.484m           -193.655u     -204.706u     -12.3268m
-512.109m           -145.068u     -172.705u     -9.10278m
-503.906m           -112.555u     -148.537u     -6.86347m
-495.703m           -87.2454u     -127.544u     -5.10577m
-488.672m           -70.0792u     -111.801u     -3.92769m
-481.641m           -56.2575u     -97.9131u     -3.00216m
-474.609m           -45.1387u     -85.6809u     -2.28323m
-467.578m           -36.2031u     -74.9244u     -1.72969m
-460.547m           -29.0316u     -65.4774u     -1.30635m
-453.516m           -23.2789u     -57.1918u     -984.204u
-446.484m           -18.668u      -49.9308u     -739.988u
-440.625m           -15.5346u     -44.5764u     -582.639u
-434.766m           -12.9302u     -39.7837u     -458.185u
-428.906m           -10.7664u     -35.4983u     -359.852u
-423.047m           -8.96706u     -31.668u      -282.228u
-417.188m           -7.47229u     -28.2449u     -221u
-411.328m           -6.23014u     -25.1867u     -172.751u
-404.297m           -5.01215u     -21.9452u     -128.21u
-396.094m           -3.89339u     -18.6804u     -90.1888u
-385.547m           -2.81766u     -15.1799u     -57.0129u
-372.656m           -1.90234u     -11.7707u     -32.2511u
-353.906m           -1.08039u     -8.11939u     -13.8807u
-321.094m           -407.977n     -4.22471u     -3.10101u
-126.562m           -1.83354n     -80.021n      -916.771p
468.75m             232.831p      7.91624n      174.623p
1.05                931.323p      13.0385n      931.323p
1.65                1.39698n      18.8593n      1.39698n
2.25                2.32831n      16.7638n      2.32831n
2.85                2.79397n      20.0234n      2.79397n
3.45                3.25963n      30.268n       3.72529n
3.6                 3.25963n      30.268n       3.72529n
|
[POWER Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                2.06694       1.79502       2.24757
-3                  1.59526       1.32971       1.77201
-2.4                1.12635       869.341m      1.29839
-1.8                662.831m      420.553m      828.138m
-1.5                435.582m      208.962m      595.535m
-1.34531            320.962m      110.517m      476.872m
-1.27031            266.473m      69.1456m      419.783m
-1.21875            229.609m      45.0878m      380.762m
-1.18594            206.474m      32.3923m      356.044m
-1.15781            186.889m      23.4545m      334.938m
-1.13438            170.772m      17.4693m      317.413m
-1.11563            158.03m       13.6235m      303.438m
-1.09688            145.444m      10.5519m      289.508m
-1.07812            133.034m      8.16102m      275.625m
-1.05937            120.825m      6.33863m      261.795m
-1.04063            108.848m      4.96987m      248.021m
-1.02188            97.1494m      3.94989m      234.31m
-1.00313            85.7573m      3.1909m       220.668m
-984.375m           74.7354m      2.62361m      207.102m
-960.938m           61.5844m      2.10544m      190.266m
-937.5m             49.287m       1.73307m      173.585m
-909.375m           35.9586m      1.41295m      153.802m
-881.25m            24.5946m      1.18478m      134.341m
-860.156m           17.6163m      1.05684m      119.994m
-841.406m           12.6287m      968.331u      107.461m
-825m               9.19932m      908.303u      96.6962m
-810.938m           6.90398m      868.658u      87.6384m
-799.219m           5.39288m      842.881u      80.2327m
-787.5m             4.19453m      822.014u      72.9758m
-775.781m           3.25702m      803.462u      65.8777m
-764.063m           2.53035m      783.774u      58.9715m
-752.344m           1.96987m      760.051u      52.2812m
-740.625m           1.53797m      730.527u      45.8452m
-728.906m           1.20448m      694.92u       39.6903m
-717.188m           945.932u      654.009u      33.8651m
-705.469m           744.503u      609.162u      28.4185m
-693.75m            586.75u       561.712u      23.4036m
-682.031m           462.633u      513.143u      18.8739m
-670.313m           364.583u      464.643u      14.8776m
-658.594m           286.933u      417.265u      11.4494m
-646.875m           225.351u      371.73u       8.60062m
-635.156m           176.512u      328.63u       6.31274m
-624.609m           141.309u      292.309u      4.69347m
-615.234m           115.679u      262.145u      3.56108m
-605.859m           94.4817u      234.077u      2.67432m
-596.484m           76.9813u      208.136u      1.99095m
-588.281m           64.2296u      187.181u      1.52867m
-580.078m           53.4756u      167.842u      1.1682m
-571.875m           44.4357u      150.054u      889.227u
-563.672m           36.8538u      133.771u      674.651u
-555.469m           30.5106u      118.93u       510.462u
-547.266m           25.2086u      105.469u      385.375u
-539.062m           20.7769u      93.2962u      290.395u
-530.859m           17.0986u      82.3312u      218.486u
-522.656m           14.0411u      72.4979u      164.157u
-513.281m           11.1712u      62.5141u      118.236u
-502.734m           8.62358u      52.7492u      81.6076u
-488.672m           6.06244u      41.8439u      49.6437u
-471.094m           3.86313u      31.0889u      26.559u
-445.312m           1.96602u      19.8293u      10.5212u
-393.75m            471.715n      7.67736u      1.61445u
-271.875m           7.91624n      644.941n      10.7102n
0                   0             0             0
|
[Ramp]
| variable          typ               min               max
dV/dt_r             900.955m/1.61885n 646.707m/3.3448n  1.20378/5.32062n
dV/dt_f             1.54006/5.55169n  1.18665/19.5483n  1.81622/3.42454n
R_load = 50
|
|------------------------------------------------------------------------------
[End]
