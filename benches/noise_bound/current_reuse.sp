noise bound, current-reuse nfet and pfet on one current behind a shunt-resistor match
* the driver puts the corner's model lines, .temp, celsius (.param and .csparam), vdd and
* itotal ahead of this body; bias is ideal, devices and resistors are the kit's

.param fingers_n=16 fingers_p=16 finger_w=4 length_n=0.15 length_p=0.35 rsh=70
.param vgate_n=0.5 vgate_p=0.85 vmid=0.6 cwire=40f

* RL holds the output at vmid and carries no DC current; it stands for the stage's bias resistor
.param rload=20k load_w=0.69
.param load_l={(rload - 2*188.2/(load_w - 0.056 + 1.41))*(load_w - 0.056)/2000 + 0.0592}

* RSH as resistors_l, eight res_high_po segments of 2.85 um in parallel; the length is worked
* out from the corner's sheet, head and temperature, so rsh is its value at the corner
.param rsh_head={345.8312*sw_poly_head_res/3.0048}
.param rsh_sheet={sw_sky130_fd_pr__res_high_po_rs*(1 + 0.514e-3*(celsius - 30) + 1.22e-6*(celsius - 30)**2)}
.param rsh_l={(8*rsh - rsh_head)*2.849/rsh_sheet - 0.247}

* source and match, one coupling capacitor and bias resistor for each gate
vsupply vdd 0 {vdd}
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
xrsh rfin 0 0 sky130_fd_pr__res_high_po w=2.85 l={rsh_l} m=8
xccn rfin gaten sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
xccp rfin gatep sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
vgaten biasn 0 {vgate_n}
vgatep biasp 0 {vgate_p}
xrbn biasn gaten 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4
xrbp biasp gatep 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4

* devices; the equal ideal sources and the 1 uF on each source, with each body tied to its
* source, stand for sources on VSS and VDD that share the current
xmn out gaten sn sn sky130_fd_pr__nfet_01v8_lvt w={finger_w} l={length_n} nf=1 mult={fingers_n} m={fingers_n}
+ ad={0.145*finger_w} as={0.145*finger_w} pd={finger_w + 0.58} ps={finger_w + 0.58}
xmp out gatep sp sp sky130_fd_pr__pfet_01v8_lvt w={finger_w} l={length_p} nf=1 mult={fingers_p} m={fingers_p}
+ ad={0.145*finger_w} as={0.145*finger_w} pd={finger_w + 0.58} ps={finger_w + 0.58}
isink sn 0 {itotal}
isource vdd sp {itotal}
csourcen sn 0 1u
csourcep sp 0 1u
vmid mid 0 {vmid}
xload out mid 0 sky130_fd_pr__res_xhigh_po w={load_w} l={load_l}
cwire out 0 {cwire}

* the body of res_xhigh_po is noiseless in ngspice, so its thermal noise is put back by hand:
* each source below carries 1 A of AC across one body in turn, for its transimpedance
iload out mid dc 0 ac 0
irbn biasn gaten dc 0 ac 0
irbp biasp gatep dc 0 ac 0

* RL, RB and RSH carry no DC current, so each is read on a copy held at 10 mV
vloadcopy loadcopy 0 10m
xloadcopy loadcopy 0 0 sky130_fd_pr__res_xhigh_po w={load_w} l={load_l}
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

foreach count_n 16 32 64 96 128
  foreach count_p 16 32 64 96 128 192 256 384
    foreach target 50 70 90 92 94 96
      alterparam fingers_n=$count_n
      alterparam fingers_p=$count_p
      alterparam rsh=$target
      reset

      op
      let width_n_um = $count_n*@m.xmn.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
      let width_p_um = $count_p*@m.xmp.msky130_fd_pr__pfet_01v8_lvt[w]*1e6
      let id_ua = 1e6*@m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
      let gm_id_n = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
      let gm_id_p = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
      let source_n_v = v(sn)
      let source_p_v = v(sp)
      let body_load = (v(xloadcopy.t1) - v(xloadcopy.t2))/(-i(vloadcopy))
      let rload_ohm = v(loadcopy)/(-i(vloadcopy))
      let body_rb = (v(xrbcopy.t1) - v(xrbcopy.t2))/(-i(vrbcopy))
      let rb_ohm = v(rbcopy)/(-i(vrbcopy))
      let rsh_ohm = v(rshcopy)/(-i(vrshcopy))
      print width_n_um width_p_um id_ua gm_id_n gm_id_p source_n_v source_p_v rload_ohm rb_ohm rsh_ohm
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
      alter irbn acmag=1
      ac lin 1 315meg 315meg
      let z2 = mag(v(out))^2
      set z2_rbn = "$&z2"
      alter irbn acmag=0
      alter irbp acmag=1
      ac lin 1 315meg 315meg
      let z2 = mag(v(out))^2
      set z2_rbp = "$&z2"

      let added = $kt4*($z2_load/$body_load + ($z2_rbn + $z2_rbp)/$body_rb)/$gain2
      let nf_db = 10*log10(1 + $inoise2/$kt0r4)
      let nf_loads_db = 10*log10(1 + ($inoise2 + added)/$kt0r4)
      print nf_db nf_loads_db
    end
  end
end
.endc

.end
