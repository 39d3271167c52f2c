* poweron    supply ramps with PD low and with PD held high and released
* ------------------------------------------------------------------------------
* poweron.sp    stage-3 and supply currents through a supply ramp
* ------------------------------------------------------------------------------

.include benches/harness.inc
.param ramp=1u
.param pdhold=0
.param release={ramp + 1u}

vsup    sup   0     pwl(0 0 {ramp} {vdd})
vpd     pdsrc 0     pwl(0 {pdhold * vhost} {release} {pdhold * vhost} {release + 1n} 0)
rsrc    rfin  0     50
rload   rfout 0     50

* IREF is on from t = 0, so the run starts from the operating point with VCC
* at 0 V. Each case runs 6 us past the end of the ramp or the PD release, and
* the current at the end of the run is taken as final.
.control
set numdgt=10
save i(vsup) v(iref) i(l.xdut.xnet.xchoke3.lwind) @r.xdut.xnet.xchoke3.rloss[i]
foreach ramp 1e-6 10e-6
  foreach hold 0 1
    alterparam ramp = $ramp
    alterparam pdhold = $hold
    reset
    let start = $ramp + $hold * 1e-6
    let stop = start + 6e-6
    tran 2n $&stop 0 2n

    * ------------------------------------------------------------------------------
    * Figures of the case
    * ------------------------------------------------------------------------------
    let last = length(time) - 1
    let collector3 = i(l.xdut.xnet.xchoke3.lwind) + @r.xdut.xnet.xchoke3.rloss[i]
    let supply = -i(vsup)
    let final3 = collector3[last]
    let error3 = abs(collector3 / final3 - 1)

    * A failed measure leaves the sentinel, and the run then stops with an error.
    let settled_at = -1
    meas tran settled_at when error3=0.01 cross=last
    if settled_at < 0
      echo "Error: no 1 % crossing of the stage-3 current in case ramp $ramp, PD hold $hold"
      quit
    end

    let tag = $ramp * 1e6
    set case = "ramp{$&tag}us_pd{$hold}"
    let stage3_peak_ratio_{$case} = vecmax(collector3) / final3
    let supply_peak_ma_{$case} = 1e3 * vecmax(supply)
    let supply_final_ma_{$case} = 1e3 * supply[last]
    let stage3_settle_us_{$case} = 1e6 * (settled_at - start)
    let iref_start_v_{$case} = v(iref)[0]
    let iref_peak_v_{$case} = vecmax(v(iref))
    print stage3_peak_ratio_{$case}
    print supply_peak_ma_{$case}
    print supply_final_ma_{$case}
    print stage3_settle_us_{$case}
    print iref_start_v_{$case}
    print iref_peak_v_{$case}
  end
end
.endc
.end
