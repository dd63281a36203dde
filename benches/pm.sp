elvane reference loop gain and phase margin

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/reference.spice
.include ../circuits/mirror.spice

.param vdd=1.8 vref=0.4 vcm=0.9

vsupply vdd 0 {vdd}
vrefsrc vrefin 0 {vref}
rref vrefin vrefpin 1k

xref vdd 0 vrefpin vbp oa ng reference
xmir vdd 0 vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror

* trim at the production code of this corner
.include trim_pins.spice

* tian probe, current injected on the op-amp side
vprobe ng oa dc 0 ac 0
iprobe 0 oa dc 0 ac 0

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
.endc

.end
