* integrator: ota1 as the first integrator of the modulator, held steps for settling and a clocked run for the current
* {{ header }}
.param vcmi = {{ '%g' % vcmi }}
* input and reference levels on the sampling capacitors, below vcmi so that the NMOS switches stay on
.param vin_cm = {{ '%g' % switches.input_cm }}
.param t_edge = {{ '%g' % (timing.edge * 1e9) }}n t_delay = {{ '%g' % (timing.delay * 1e9) }}n t_gap = {{ '%g' % (timing.gap * 1e9) }}n
.param ta = {{ '%g' % timing.idle }}u
.param half = {0.5/fclk}

* step case: differential start, and the sampled and reference levels from vin_cm in units of vfs/4 on each side
.param start = 0 drive_smp = 0 drive_ref = 0
.param a_smp = {drive_smp * vfs / 4} a_ref = {drive_ref * vfs / 4}
* held step ({{ '%g' % timing.hold }} us, no repeat) or clocked at fclk
.param clocked = 0
.param hold = {clocked > 0.5 ? half : {{ '%g' % timing.hold }}u} per = {clocked > 0.5 ? 1 / fclk : 1}

vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
vref_cm vcm 0 {vdd/2}
vref_cmi vcmi 0 {vcmi}

* two phases with delayed copies; the integration half period starts as phi1 falls at ta
vphi1 phi1 0 pulse({vdd} 0 {ta} {t_edge} {t_edge} {hold + t_gap - t_edge} {per})
vphi1d phi1d 0 pulse({vdd} 0 {ta + t_delay} {t_edge} {t_edge} {hold + t_gap - t_edge - t_delay} {per})
vphi2 phi2 0 pulse(0 {vdd} {ta + t_gap} {t_edge} {t_edge} {hold - t_gap - t_edge} {per})
vphi2d phi2d 0 pulse(0 {vdd} {ta + t_gap} {t_edge} {t_edge} {hold - t_gap - t_edge + t_delay} {per})

* the sampled level changes sign every period when clocked, mid-way through the integration phase
vsmpp smpp 0 pulse({vin_cm - a_smp} {vin_cm + a_smp} {ta + half/2} 1n 1n {per - 2n} {2*per})
vsmpn smpn 0 pulse({vin_cm + a_smp} {vin_cm - a_smp} {ta + half/2} 1n 1n {per - 2n} {2*per})
vrefp refp 0 {vin_cm + a_ref}
vrefn refn 0 {vin_cm - a_ref}
* the step that the case asks for, cs/ci times the change of the sampled level, for the post script
vtarget target 0 {drive_ref * vfs * cs / ci}

xdut vdd vss en sump sumn outp outn vcm vcmi ota1

* capacitors
{% include "benches/_cap_sides.j2" %}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
xcip outp sumn cap_cmim l={side_ci} w={side_ci}
xcin outn sump cap_cmim l={side_ci} w={side_ci}
xcsp leftp rightp cap_cmim l={side_cs} w={side_cs}
xcsn leftn rightn cap_cmim l={side_cs} w={side_cs}

* switches, {{ switches.nf }} fingers of {{ '%g' % switches.w }} um each
{%- for side in ("p", "n") %}
{%- for name, drain, gate, source in (("sample", "left", "phi1d", "smp"), ("reference", "left", "phi2d", "ref"), ("ground", "right", "phi1", "vcmi"), ("sum", "right", "phi2", "sum")) %}
xs{{ name }}{{ side }} {{ drain }}{{ side }} {{ gate }} {{ source if source == "vcmi" else source ~ side }} vss {{ switches.model }} w={{ '%g' % (switches.w * switches.nf) }}u l={{ '%g' % switches.l }}u ng={{ switches.nf }}
{%- endfor %}
{%- endfor %}

* The summing nodes float in the sampling phase and follow the outputs' common mode through ci, while in a clocked
* integrator the sampling capacitors take them back to vcmi every period. So a held step starts with the outputs
* preset to the common mode that the block holds at its start (cm_shift above vdd/2) and the summing nodes at vcmi.
.param cm_shift = 0
.ic v(outp)={vdd/2 + cm_shift + start/2} v(outn)={vdd/2 + cm_shift - start/2} v(sump)={vcmi} v(sumn)={vcmi}

* times for the control section, which cannot read parameters
vtime_period time_period 0 {1/fclk}
vtime_start time_start 0 {ta}

* The worst step's settling time moved by 0.5 ns between 2 ns steps at the default reltol and 1 ns steps at
* reltol 1e-4, but single steps by up to 16 ns, so the bench runs at reltol 1e-4.
.options method=gear reltol=1e-4
.control
* A plain operating point leaves the summing nodes floating, so the times are read from a short transient,
* whose starting point holds them by .ic.
tran 1n 1n
let t_start = v(time_start)[0]
let t_cm = t_start - 50n
let t_stop = t_start + {{ timing.periods }} * v(time_period)[0]
set t_start = "$&t_start"
set t_cm = "$&t_cm"
set t_stop = "$&t_stop"

* clocked from the middle of the range: supply current over {{ timing.periods }} periods, output common mode before them
alterparam clocked = 1
alterparam drive_smp = 1
reset
tran 1n $t_stop 0 {{ '%g' % (timing.step * 1e9) }}n
let i_vdd = -i(vsup)
let out_cm = (v(outp) + v(outn)) / 2
meas tran out_cm_v avg out_cm from=$t_cm to=$t_start
meas tran i_average avg i_vdd from=$t_start to=$t_stop
let i_active_ua = i_average * 1e6
echo "i_active_ua = $&i_active_ua"
echo "out_cm_v = $&out_cm_v"

* output common mode at each start: released from vdd/2, then from where the first release ends
alterparam clocked = 0
alterparam drive_smp = 0
alterparam drive_ref = 0
{%- for start in starts %}

alterparam start = {{ '%g' % start }}
alterparam cm_shift = 0
reset
tran 1n $t_start 0 {{ '%g' % (timing.step * 1e9) }}n
let cm = (v(outp) + v(outn)) / 2
let shift = cm[length(cm) - 1] - cm[0]
set shift = "$&shift"
alterparam cm_shift = $shift
reset
tran 1n {{ '%g' % timing.settled_idle }}u 0 {{ '%g' % (timing.step * 1e9) }}n
let cm = (v(outp) + v(outn)) / 2
let shift = $shift + cm[length(cm) - 1] - cm[0]
set shift_{{ loop.index }} = "$&shift"
{%- endfor %}

* held steps: from the middle and from each end of the output range, by vfs and by the loop's largest step
alterparam ta = {{ '%g' % timing.settled_idle }}u
{%- for case in cases %}

* step {{ loop.index }}: {{ case.about }}
alterparam start = {{ '%g' % case.start }}
alterparam cm_shift = $shift_{{ starts.index(case.start) + 1 }}
alterparam drive_smp = {{ '%g' % case.drive }}
alterparam drive_ref = {{ '%g' % case.drive }}
reset
tran 1n {{ '%g' % (timing.settled_idle + timing.hold + timing.light) }}u 0 {{ '%g' % (timing.step * 1e9) }}n
let vdiff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
wrdata integrator_step_{{ loop.index }}.txt vdiff v(phi1) v(phi2) v(target) cm
{%- endfor %}
.endc
.end
