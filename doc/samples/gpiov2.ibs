| Sample of build/ibis/gpiov2.ibs, written by gadrive write in the
| clean-clone CI run of commit fdf59e0 (tt, ss and ff, 2026-12-20);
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
  3.35e-06 A (pulldown) and 4.81e-06 A (pullup).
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
-1.11563            19.2949m      26.4352m      19.9489m
-1.05               19.7075m      26.7681m      19.5389m
-965.625m           21.1305m      25.252m       19.0612m
-834.375m           26.0609m      21.5049m      18.9973m
-787.5m             26.1742m      19.8647m      19.506m
-731.25m            24.568m       17.8892m      21.0249m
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
-1.1625             -529.492m     -236.955m     -737.357m
-1.05937            -403.844m     -131.569m     -606.785m
-1.00313            -336.619m     -82.2007m     -536.145m
-966.797m           -293.882m     -55.5445m     -490.757m
-939.844m           -262.612m     -39.3783m     -457.226m
-917.578m           -237.121m     -28.7202m     -429.634m
-898.828m           -215.936m     -21.6906m     -406.488m
-881.25m            -196.346m     -16.6207m     -384.872m
-863.672m           -177.061m     -12.828m      -363.345m
-846.094m           -158.131m     -10.065m      -341.918m
-828.516m           -139.62m      -8.07752m     -320.604m
-808.594m           -119.252m     -6.48107m     -296.601m
-786.328m           -97.4429m     -5.22501m     -269.993m
-758.203m           -71.7861m     -4.0818m      -236.777m
-726.562m           -46.431m      -3.09777m     -200.055m
-704.297m           -31.6253m     -2.52202m     -174.727m
-686.719m           -22.1236m     -2.12125m     -155.101m
-672.656m           -16.0369m     -1.83162m     -139.681m
-659.766m           -11.6296m     -1.58924m     -125.802m
-649.219m           -8.79555m     -1.40693m     -114.656m
-638.672m           -6.57214m     -1.23878m     -103.727m
-629.297m           -5.03187m     -1.10099m     -94.2196m
-619.922m           -3.83052m     -974u         -84.9335m
-610.547m           -2.90354m     -857.598u     -75.9003m
-601.172m           -2.19407m     -751.587u     -67.1564m
-591.797m           -1.65429m     -655.485u     -58.7454m
-582.422m           -1.2454m      -568.98u      -50.7176m
-574.219m           -970.632u     -500.81u      -44.0542m
-566.016m           -756.088u     -439.305u     -37.7776m
-557.813m           -588.758u     -384.092u     -31.9273m
-549.609m           -458.334u     -334.778u     -26.5558m
-541.406m           -356.696u     -290.948u     -21.7095m
-533.203m           -277.489u     -252.174u     -17.4264m
-525m               -215.753u     -218.028u     -13.7299m
-515.625m           -161.687u     -184.129u     -10.2253m
-506.25m            -121.032u     -155.102u     -7.45121m
-498.047m           -93.8413u     -133.239u     -5.56291m
-491.016m           -75.3943u     -116.832u     -4.28996m
-483.984m           -60.5353u     -102.349u     -3.28552m
-476.953m           -48.5778u     -89.5852u     -2.50258m
-469.922m           -38.9667u     -78.3562u     -1.89813m
-462.891m           -31.2483u     -68.4914u     -1.43491m
-455.859m           -25.0572u     -59.8341u     -1.08189m
-448.828m           -20.0926u     -52.2455u     -813.958u
-442.969m           -16.7185u     -46.6471u     -641.201u
-437.109m           -13.9149u     -41.6369u     -504.485u
-431.25m            -11.5834u     -37.1562u     -396.423u
-425.391m           -9.64734u     -33.1487u     -311.09u
-419.531m           -8.03819u     -29.5682u     -243.76u
-413.672m           -6.70063u     -26.3694u     -190.681u
-406.641m           -5.38927u     -22.9779u     -141.655u
-398.438m           -4.18449u     -19.5618u     -99.7678u
-389.063m           -3.13751u     -16.2681u     -66.4829u
-376.172m           -2.11789u     -12.6171u     -37.7079u
-358.594m           -1.24413u     -8.91101u     -17.1592u
-330.469m           -537.781n     -5.09375u     -4.76756u
-241.406m           -40.4834n     -847.795n     -80.0064n
356.25m             116.415p      6.75209n      58.2077p
937.5m              698.492p      12.2236n      698.492p
1.5375              1.39698n      17.6951n      1.39698n
2.1375              1.86265n      15.8325n      1.86265n
2.7375              2.79397n      19.5578n      2.79397n
3.3375              3.25963n      30.268n       2.79397n
3.6                 3.25963n      30.268n       3.72529n
|
[POWER Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6                2.06694       1.79502       2.24757
-3                  1.59526       1.32971       1.77201
-2.4                1.12635       869.341m      1.29839
-1.8                662.831m      420.553m      828.138m
-1.5                435.582m      208.962m      595.535m
-1.35               324.397m      113.287m      480.409m
-1.26914            265.631m      68.5511m      418.895m
-1.21875            229.611m      45.0864m      380.762m
-1.18242            204.016m      31.171m       353.402m
-1.15313            183.654m      22.1487m      331.429m
-1.12852            166.779m      16.1799m      313.042m
-1.10625            151.721m      11.9961m      296.469m
-1.08633            138.446m      9.13023m      281.694m
-1.06641            125.384m      6.96281m      266.976m
-1.04766            113.317m      5.43699m      253.181m
-1.02773            100.776m      4.23685m      238.59m
-1.00781            88.5723m      3.36027m      224.074m
-986.719m           76.0899m      2.68598m      208.796m
-963.281m           62.8631m      2.14972m      191.946m
-937.5m             49.287m       1.73307m      173.585m
-908.203m           35.4411m      1.40186m      152.989m
-880.078m           24.1682m      1.1768m       133.539m
-857.813m           16.9295m      1.0445m       118.417m
-840.234m           12.3553m      963.476u      106.687m
-823.828m           8.98626m      904.565u      95.9345m
-809.766m           6.73734m      865.78u       86.8937m
-796.875m           5.12985m      838.36u       78.7707m
-783.984m           3.88824m      816.341u      70.8283m
-771.094m           2.94369m      795.9u        63.0941m
-758.203m           2.23187m      772.594u      55.601m
-745.313m           1.69739m      743.109u      48.3882m
-732.422m           1.29571m      706.237u      41.5026m
-719.531m           992.58u       662.576u      34.9996m
-706.641m           762.489u      613.756u      28.9425m
-693.75m            586.762u      561.698u      23.4036m
-680.859m           451.762u      508.278u      18.4495m
-667.969m           347.581u      455.069u      14.1458m
-655.078m           266.938u      403.367u      10.5342m
-642.188m           204.445u      354.163u      7.62026m
-630.469m           159.945u      312.189u      5.54461m
-619.922m           127.885u      276.973u      4.09391m
-610.547m           104.583u      247.851u      3.08967m
-601.172m           85.3119u      220.843u      2.30978m
-592.969m           71.2462u      198.953u      1.77892m
-584.766m           59.3979u      178.705u      1.36298m
-576.563m           49.4095u      160.031u      1.03974m
-568.359m           41.0257u      142.888u      790.263u
-560.156m           33.9942u      127.234u      598.836u
-551.953m           28.1208u      113.001u      452.638u
-543.75m            23.2034u      100.099u      341.437u
-535.547m           19.1117u      88.4556u      257.098u
-527.344m           15.7105u      77.9848u      193.326u
-519.141m           12.8862u      68.5956u      145.18u
-509.766m           10.2562u      59.0892u      104.518u
-498.047m           7.67224u      48.8544u      69.1712u
-482.813m           5.22286u      37.9318u      40.3239u
-461.719m           3.03099u      26.4472u      18.9953u
-427.734m           1.22562u      14.4495u      5.56931u
-346.875m           128.057n      3.07104u      286.847n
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
