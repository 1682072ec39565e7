* cal_block: current into the hold capacitor against out - vref in CAL, for the model
* cal_ota drives cal_hold as in the readout, and both hold nodes sit on a
* source at v_mid, so the current into hold_p is what charges C_H.
.include benches/lib/sources.spice
.option gmin=1e-15
.csparam vdd_value={vdd}

* SUPPLY, REFERENCES AND BIAS
vsup vsrc 0 dc {vdd}
xsupply vsrc vdd 0 supply
xvref vref 0 vref_src
xiref iref vdd 0 iref_src
xbias iref vbp vbc v_mid ib_ota vdd 0 bias_ref
xlegs vbp vbc ib_lna_a ib_lna_b ib_sub ib_hold ib_trim ib_array vdd 0 zone_bias
* the other blocks' bias inputs, as loads that keep each source in saturation
rload_lna_a ib_lna_a 0 100k noisy=0
rload_lna_b ib_lna_b 0 100k noisy=0
rload_sub ib_sub 0 100k noisy=0
rload_trim ib_trim 0 100k noisy=0
rload_array ib_array 0 100k noisy=0

* CALIBRATION AMPLIFIERS IN CAL
vpreset preset 0 dc 0
vcal cal 0 dc {vdd}
vout out_ref vref dc 0
rout out_ref out 1k noisy=0
xota out vref ota_out ib_ota vdd 0 cal_ota
xhold ota_out v_mid preset cal hold_p hold_n ib_hold vdd 0 cal_hold
vhold_p hold_p 0 dc 0.9
vhold_n hold_n 0 dc 0.9
cw_ota_out ota_out 0 10f

.control
set num_threads=1
op
let vm = v(v_mid)
let start = vm - 0.01
let stop = vm + 0.01
set vm_v = "$&vm"
set start_v = "$&start"
set stop_v = "$&stop"
alter vhold_p dc = $&vm
alter vhold_n dc = $&vm

* ERROR SWEEP
* i(vhold_p) is the current that cal_hold drives into hold_p
dc vout -0.3 0.3 0.001
let error = v(out) - v(vref)
let icharge = i(vhold_p)
meas dc i_min min icharge
meas dc i_max max icharge
meas dc i_m1 find icharge when error=-0.002
meas dc i_p1 find icharge when error=0.002
meas dc i_0 find icharge when error=0
let g_into = (i_p1 - i_m1) / 0.004
echo "cal_charge_min = $&i_min"
echo "cal_charge_max = $&i_max"
echo "cal_charge_0 = $&i_0"
echo "cal_g_into_hold = $&g_into"

* PRESET SWITCH
alter vcal dc = 0
alter vpreset dc = $&vdd_value
dc vhold_p $start_v $stop_v 0.001
let ipreset = i(vhold_p)
meas dc ip_m find ipreset at=$start_v
meas dc ip_p find ipreset at=$stop_v
let g_pre = (ip_p - ip_m) / 0.02
echo "preset_g = $&g_pre"

* HOLD NODE CAPACITANCE, in hold with everything open
alter vpreset dc = 0
alter vhold_p dc = $vm_v
alter vhold_p ac = 1
ac lin 1 1k 1k
let c_hold = abs(imag(i(vhold_p))) / (2 * pi * 1k)
echo "hold_c = $&c_hold"
.endc
.end
