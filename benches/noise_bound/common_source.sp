noise bound, one common-source nfet with the whole current behind a shunt-resistor match
* the driver puts the corner's model lines, .temp, celsius (.param and .csparam), vdd and
* itotal ahead of this body; bias is ideal, devices and resistors are the kit's

.param fingers=32 finger_w=4 length=0.15 rsh=70
.param drop=0.25 vgate=0.5 cwire=40f
.param rload={drop/itotal}

* load length for rload at tt from the res_xhigh_po card, w = 1.41 um
.param load_w=1.41
.param load_l={(rload - 2*188.2/(load_w - 0.056 + 1.41))*(load_w - 0.056)/2000 + 0.0592}

* RSH as resistors_l, eight res_high_po segments of 2.85 um in parallel; the length is worked
* out from the corner's sheet, head and temperature, so rsh is its value at the corner
.param rsh_head={345.8312*sw_poly_head_res/3.0048}
.param rsh_sheet={sw_sky130_fd_pr__res_high_po_rs*(1 + 0.514e-3*(celsius - 30) + 1.22e-6*(celsius - 30)**2)}
.param rsh_l={(8*rsh - rsh_head)*2.849/rsh_sheet - 0.247}

* source and match
vsupply vdd 0 {vdd}
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
xrsh rfin 0 0 sky130_fd_pr__res_high_po w=2.85 l={rsh_l} m=8
xcc rfin gate sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
vgate bias 0 {vgate}
xrb bias gate 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4

* device and load; the ideal sink and the 1 uF on the source, with the body tied to it,
* stand for a source on VSS at the current that the sink sets
xm1 out gate s s sky130_fd_pr__nfet_01v8_lvt w={finger_w} l={length} nf=1 mult={fingers} m={fingers}
+ ad={0.145*finger_w} as={0.145*finger_w} pd={finger_w + 0.58} ps={finger_w + 0.58}
isink s 0 {itotal}
csource s 0 1u
xload vdd out 0 sky130_fd_pr__res_xhigh_po w={load_w} l={load_l}
cwire out 0 {cwire}

* the body of res_xhigh_po is noiseless in ngspice, so its thermal noise is put back by hand:
* each source below carries 1 A of AC across one body in turn, for its transimpedance
iload vdd out dc 0 ac 0
irb bias gate dc 0 ac 0

* the resistors are read on copies: the load's at the load's own current, RB's and RSH's at
* 10 mV, because they carry no DC current
iloadcopy loadcopy 0 {itotal}
xloadcopy vdd loadcopy 0 sky130_fd_pr__res_xhigh_po w={load_w} l={load_l}
vrbcopy rbcopy 0 10m
xrbcopy rbcopy 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4
vrshcopy rshcopy 0 10m
xrshcopy rshcopy 0 0 sky130_fd_pr__res_high_po w=2.85 l={rsh_l} m=8

.control
set num_threads=1
let kt4 = 4*1.380649e-23*(celsius + 273.15)
set kt4 = "$&kt4"
let kt0r4 = 4*1.380649e-23*290*50
set kt0r4 = "$&kt0r4"

foreach count 4 8 16 24 32 48 64 96 128 192
  foreach target 50 60 70 80 84 87 90 92 94 96
    alterparam fingers=$count
    alterparam rsh=$target
    reset

    op
    let width_um = $count*@m.xm1.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
    let id_ua = 1e6*@m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let gm_id = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let source_v = v(s)
    let body_load = (v(xloadcopy.t1) - v(xloadcopy.t2))/@iloadcopy[dc]
    let rload_ohm = (v(vdd) - v(loadcopy))/@iloadcopy[dc]
    let body_rb = (v(xrbcopy.t1) - v(xrbcopy.t2))/(-i(vrbcopy))
    let rb_ohm = v(rbcopy)/(-i(vrbcopy))
    let rsh_ohm = v(rshcopy)/(-i(vrshcopy))
    print width_um id_ua gm_id source_v rload_ohm rb_ohm rsh_ohm
    set body_load = "$&body_load"
    set body_rb = "$&body_rb"

    noise v(out) vsource lin 1 315meg 315meg
    let inoise2 = inoise_spectrum^2
    set inoise2 = "$&inoise2"

    ac lin 1 315meg 315meg
    let gain_db = db(v(out)/0.5)
    let gain2 = mag(v(out))^2
    set gain2 = "$&gain2"
    print gain_db

    ac lin 3 300meg 330meg
    let s11_db = vecmax(db(2*v(rfin) - 1))
    print s11_db

    alter vsource acmag=0
    alter iload acmag=1
    ac lin 1 315meg 315meg
    let z2 = mag(v(out))^2
    set z2_load = "$&z2"
    alter iload acmag=0
    alter irb acmag=1
    ac lin 1 315meg 315meg
    let z2 = mag(v(out))^2
    set z2_rb = "$&z2"

    let added = $kt4*($z2_load/$body_load + $z2_rb/$body_rb)/$gain2
    let nf_db = 10*log10(1 + $inoise2/$kt0r4)
    let nf_loads_db = 10*log10(1 + ($inoise2 + added)/$kt0r4)
    print nf_db nf_loads_db
  end
end
.endc

.end
