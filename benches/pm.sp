elvane reference and switch-drive loop gains and phase margins

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/reference.spice
.include ../circuits/mirror.spice
.include ../circuits/drive.spice
.include ../circuits/array.spice

.param vdd=1.8 vref=0.4 vcm=0.9

vsupply vdd 0 {vdd}
vrefsrc vrefin 0 {vref}
rref vrefin vrefpin 1k

xref vdd 0 vrefpin vbp oa ng reference
xmir vdd 0 vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror
xdrv vdd 0 vbp vbn vbc vhi vfb drive

* the array loads vhi, clk held low and level 4 on the latches
rclk 0 clk 100
rd0 vdd d0 100
rd1 vdd d1 100
rd2 vdd d2 100
rd3 vdd d3 100
rd4 0 d4 100
rd5 0 d5 100
rd6 0 d6 100
rd7 0 d7 100
xarr vdd 0 vhi vbn vbc clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn array
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100

* trim at the production code of this corner
.include trim_pins.spice

* tian probes, current injected on the driving side
vprobe ng oa dc 0 ac 0
iprobe 0 oa dc 0 ac 0
vprobed vfb vhi dc 0 ac 0
iprobed 0 vhi dc 0 ac 0

.control
set num_threads=1

op
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let ng_v = v(ng)
* the drain of xmn0 is vbp, and ngspice prints a bare copy of a vector only once
let mn0_drain_v = 1 * v(vbp)
let fb_v = v(xref.fb)
let iref_ua = 1e6 * @m.xref.xmn0.msky130_fd_pr__nfet_01v8[id]
print vbp_v vbn_v vbc_v ng_v mn0_drain_v fb_v iref_ua
let vhi_v = v(vhi)
let drive_headroom_v = {vdd} - v(vhi)
let replica_x_v = v(xdrv.rx)
let x_target_v = v(xdrv.vxt)
print vhi_v drive_headroom_v replica_x_v x_target_v

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* voltage and current return ratios, combined as middlebrook and tian do
let tv = -ac1.v(oa) / ac1.v(ng)
let ti = -1 / ac2.i(vprobe) - 1
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* A dead loop, a positive one, or one whose gain crosses 0 dB more than once
* gets no margin, so the missing figure fails the row.
let points = length(loop_db)
let crossings = 0
let k = 1
while k lt points
  if loop_db[k-1] * loop_db[k] lt 0
    let crossings = crossings + 1
  end
  let k = k + 1
end
let dc_loop_gain_db = loop_db[0]
let dc_loop_phase_deg = loop_deg[0]
print dc_loop_gain_db dc_loop_phase_deg crossings

let negative_feedback = real(loop[0]) gt 0
if crossings eq 1
  if dc_loop_gain_db gt 0 & negative_feedback
    meas ac ugf when loop_db = 0
    meas ac phase_at_ugf find loop_deg when loop_db = 0
    let ugf_mhz = ugf / 1e6
    print ugf_mhz
    * An op-amp left without bias still regulates on leakage, with a crossing
    * near 10 Hz and a fine-looking margin. Below 100 kHz the margin is withheld.
    if ugf ge 100e3
      let phase_margin_deg = 180 + phase_at_ugf
      print phase_margin_deg
    end
  end
end
* switch-drive loop, broken between vhi and the replica switch gate
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter @vprobed[acmag] = 1
alter @iprobed[acmag] = 0
ac dec 40 1 1g
alter @vprobed[acmag] = 0
alter @iprobed[acmag] = 1
ac dec 40 1 1g

let dtv = -ac3.v(vhi) / ac3.v(vfb)
let dti = -1 / ac4.i(vprobed) - 1
let dloop = (dtv * dti - 1) / (dtv + dti + 2)
let dloop_db = db(dloop)
let dloop_deg = 180 / pi * cph(dloop)

let dpoints = length(dloop_db)
let dcrossings = 0
let k = 1
while k lt dpoints
  if dloop_db[k-1] * dloop_db[k] lt 0
    let dcrossings = dcrossings + 1
  end
  let k = k + 1
end
let drive_dc_loop_gain_db = dloop_db[0]
print drive_dc_loop_gain_db dcrossings

let drive_negative_feedback = real(dloop[0]) gt 0
if dcrossings eq 1
  if drive_dc_loop_gain_db gt 0 & drive_negative_feedback
    meas ac drive_ugf when dloop_db = 0
    meas ac drive_phase_at_ugf find dloop_deg when dloop_db = 0
    let drive_ugf_mhz = drive_ugf / 1e6
    let drive_phase_margin_deg = 180 + drive_phase_at_ugf
    print drive_ugf_mhz drive_phase_margin_deg
  end
end
.endc

.end
