* stand-ins of the five stage cells: ideal stages of the differential gain in dB given to code_db for the codes
* 000, 001, 011 and 111 (60 dB for any other code), behind 5 kohm at each output, with 20 fF on each gate;
* the gain scales with VBN over 0.6 V (its level for a unit current of 10 uA / 6 into 360 kohm) and falls by
* 60 dB with ENCLK low, and stage 3 inverts
* each output sits at its stage's level, and stage 1's follows its input's common mode by level_slope; the
* outputs of the stage numbered guard_stage sit at guard_level instead, the one net numbered guard_net (1 to 10
* for OUT1P, OUT1N .. OUT5N of the chain) at net_level, and the outputs of the stage numbered shift_stage move
* by shift at the code 111
.param level1=0.97 level2=0.96 level3=0.95 level4=0.94 level5=0.93 level_slope=0
.param guard_stage=0 guard_level=1 guard_net=0 net_level=1 shift_stage=0 shift=0
.func code_db(b2, b1, b0, g0, g1, g2, g3) {b2 ? (b1 && b0 ? g3 : 60) : b1 ? (b0 ? g2 : 60) : b0 ? g1 : g0}

.subckt stage1 INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
rdiode VBN VSS 360k
cgatep INP VSS 20f
cgaten INN VSS 20f
bcommon COMMON VSS V = (abs(guard_stage - 1) < 0.5 ? guard_level : level1 + level_slope*(v(INP, VSS) + v(INN, VSS))/2)
+ + (abs(shift_stage - 1) < 0.5 && v(GAIN2, VSS) > 0.6 ? shift : 0)
bamp AMP VSS V = pow(10, code_db(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6, 0, 2, 5, 9)/20)
+ * (v(ENCLK, VSS) > 0.6 ? 1 : 1e-3) * v(VBN, VSS)/0.6
bp DRIVEP VSS V = (abs(guard_net - 1) < 0.5 ? net_level : v(COMMON, VSS)) + v(AMP, VSS)*v(INP, INN)/2
bn DRIVEN VSS V = (abs(guard_net - 2) < 0.5 ? net_level : v(COMMON, VSS)) - v(AMP, VSS)*v(INP, INN)/2
routp DRIVEP OUTP 5k
routn DRIVEN OUTN 5k
.ends stage1

.subckt stage2 INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
rdiode VBN VSS 360k
cgatep INP VSS 20f
cgaten INN VSS 20f
bcommon COMMON VSS V = (abs(guard_stage - 2) < 0.5 ? guard_level : level2)
+ + (abs(shift_stage - 2) < 0.5 && v(GAIN2, VSS) > 0.6 ? shift : 0)
bamp AMP VSS V = pow(10, code_db(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6, 1, 5, 8, 10)/20)
+ * (v(ENCLK, VSS) > 0.6 ? 1 : 1e-3) * v(VBN, VSS)/0.6
bp DRIVEP VSS V = (abs(guard_net - 3) < 0.5 ? net_level : v(COMMON, VSS)) + v(AMP, VSS)*v(INP, INN)/2
bn DRIVEN VSS V = (abs(guard_net - 4) < 0.5 ? net_level : v(COMMON, VSS)) - v(AMP, VSS)*v(INP, INN)/2
routp DRIVEP OUTP 5k
routn DRIVEN OUTN 5k
.ends stage2

.subckt stage3 INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
rdiode VBN VSS 360k
cgatep INP VSS 20f
cgaten INN VSS 20f
bcommon COMMON VSS V = (abs(guard_stage - 3) < 0.5 ? guard_level : level3)
+ + (abs(shift_stage - 3) < 0.5 && v(GAIN2, VSS) > 0.6 ? shift : 0)
bamp AMP VSS V = -pow(10, code_db(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6, -2, 1, 2, 6)/20)
+ * (v(ENCLK, VSS) > 0.6 ? 1 : 1e-3) * v(VBN, VSS)/0.6
bp DRIVEP VSS V = (abs(guard_net - 5) < 0.5 ? net_level : v(COMMON, VSS)) + v(AMP, VSS)*v(INP, INN)/2
bn DRIVEN VSS V = (abs(guard_net - 6) < 0.5 ? net_level : v(COMMON, VSS)) - v(AMP, VSS)*v(INP, INN)/2
routp DRIVEP OUTP 5k
routn DRIVEN OUTN 5k
.ends stage3

.subckt stage4 INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
rdiode VBN VSS 360k
cgatep INP VSS 20f
cgaten INN VSS 20f
bcommon COMMON VSS V = (abs(guard_stage - 4) < 0.5 ? guard_level : level4)
+ + (abs(shift_stage - 4) < 0.5 && v(GAIN2, VSS) > 0.6 ? shift : 0)
bamp AMP VSS V = pow(10, code_db(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6, 3, 6, 11, 10)/20)
+ * (v(ENCLK, VSS) > 0.6 ? 1 : 1e-3) * v(VBN, VSS)/0.6
bp DRIVEP VSS V = (abs(guard_net - 7) < 0.5 ? net_level : v(COMMON, VSS)) + v(AMP, VSS)*v(INP, INN)/2
bn DRIVEN VSS V = (abs(guard_net - 8) < 0.5 ? net_level : v(COMMON, VSS)) - v(AMP, VSS)*v(INP, INN)/2
routp DRIVEP OUTP 5k
routn DRIVEN OUTN 5k
.ends stage4

.subckt stage5 INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
rdiode VBN VSS 360k
cgatep INP VSS 20f
cgaten INN VSS 20f
bcommon COMMON VSS V = (abs(guard_stage - 5) < 0.5 ? guard_level : level5)
+ + (abs(shift_stage - 5) < 0.5 && v(GAIN2, VSS) > 0.6 ? shift : 0)
bamp AMP VSS V = pow(10, code_db(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6, -5, -1, 0, 2)/20)
+ * (v(ENCLK, VSS) > 0.6 ? 1 : 1e-3) * v(VBN, VSS)/0.6
bp DRIVEP VSS V = (abs(guard_net - 9) < 0.5 ? net_level : v(COMMON, VSS)) + v(AMP, VSS)*v(INP, INN)/2
bn DRIVEN VSS V = (abs(guard_net - 10) < 0.5 ? net_level : v(COMMON, VSS)) - v(AMP, VSS)*v(INP, INN)/2
routp DRIVEP OUTP 5k
routn DRIVEN OUTN 5k
.ends stage5
