biquad_stab: phase margin of both CMFB loops of the biquad, post-amplifier load
* --------------------------------------------------------------------------
* biquad_stab.spice
* CMFB phase margin of the biquad alone
* --------------------------------------------------------------------------

.include kit_tt.spice
.include ../cells/biquad.spice
.include ../cells/postamp.spice

* --------------------------------------------------------------------------
* supply and bias
* --------------------------------------------------------------------------
vsupply vdd  0    {vdd}
ibn     vdd  vbn  100u
xmbn    vbn  vbn  0    0   sg13_lv_nmos w=10u l=0.5u ng=2
ibp     vbp  0    100u
xmbp    vbp  vbp  vdd  vdd sg13_lv_pmos w=20u l=0.5u ng=4

* --------------------------------------------------------------------------
* quiet input at the TIA output level
* --------------------------------------------------------------------------
vcm     cm   0    0.55
rsp     cm   inp  200
rsn     cm   inn  200

* --------------------------------------------------------------------------
* biquad, its next stage and a probe in each loop
* --------------------------------------------------------------------------
xbq     inp  inn  outp outn out1 in1 out2 in2 vbn vbp vdd 0 biquad
xload   outp outn pa_p pa_n vbn vbn vdd 0 postamp

vprobe1 out1 in1  dc 0 ac 1
iprobe1 0    out1 dc 0 ac 0
vprobe2 out2 in2  dc 0 ac 0
iprobe2 0    out2 dc 0 ac 0

.control
set num_threads=1
save v(out1) v(out2) i(vprobe1) i(vprobe2)

* --------------------------------------------------------------------------
* voltage and current injection in each loop
* --------------------------------------------------------------------------
ac dec 40 10k 10g
alter iprobe1 acmag=1
alter vprobe1 acmag=0
ac dec 40 10k 10g
alter iprobe1 acmag=0
alter vprobe2 acmag=1
ac dec 40 10k 10g
alter iprobe2 acmag=1
alter vprobe2 acmag=0
ac dec 40 10k 10g

* --------------------------------------------------------------------------
* loop gain and margins
* --------------------------------------------------------------------------
* Tian's combination of the two injections. A negative-feedback loop starts
* near zero phase, so the margin is 180 plus the phase at unity gain.
let loop1 = -1/(1 - 1/(2*(ac1.i(vprobe1)*ac2.v(out1) - ac1.v(out1)*ac2.i(vprobe1)) + ac1.v(out1) + ac2.i(vprobe1)))
let loop2 = -1/(1 - 1/(2*(ac3.i(vprobe2)*ac4.v(out2) - ac3.v(out2)*ac4.i(vprobe2)) + ac3.v(out2) + ac4.i(vprobe2)))
let gain1 = vdb(loop1)
let phase1 = 180*cph(loop1)/pi
let gain2 = vdb(loop2)
let phase2 = 180*cph(loop2)/pi

meas ac dc_gain1 find gain1 at=10k
meas ac unity1 when gain1=0 fall=1
meas ac phase_unity1 find phase1 when gain1=0 fall=1
meas ac dc_gain2 find gain2 at=10k
meas ac unity2 when gain2=0 fall=1
meas ac phase_unity2 find phase2 when gain2=0 fall=1

let margin1 = 180 + phase_unity1
let margin2 = 180 + phase_unity2
let least = margin1
if margin2 < margin1
  let least = margin2
end
let unity1_mhz = unity1/1e6
let unity2_mhz = unity2/1e6
echo "cmfb1_dc_loop_gain_db = $&dc_gain1"
echo "cmfb1_unity_mhz = $&unity1_mhz"
echo "cmfb1_pm_deg = $&margin1"
echo "cmfb2_dc_loop_gain_db = $&dc_gain2"
echo "cmfb2_unity_mhz = $&unity2_mhz"
echo "cmfb2_pm_deg = $&margin2"
echo "cmfb_pm_deg = $&least"
.endc

.end
