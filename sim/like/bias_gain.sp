* bias_gain : ripple gain and phase of the compensation bias
* ------------------------------------------------------------------
* bias_gain.sp : ripple gain and phase of the compensation bias
* ------------------------------------------------------------------

.param ripple    = 20m
.param frequency = 10meg
.param settle    = 2u
.csparam supply={vdd}
.csparam amplitude={ripple}
.csparam ripple_frequency={frequency}
.csparam settle_time={settle}

.option method=trap

* ------------------------------------------------------------------
* settled sine on the bias, the stage's feet as its load
* ------------------------------------------------------------------
vsupply vdd 0 sin({vdd} {ripple/2} {frequency})
xbias   vdd bias_comp 0 comp_bias
xstage  0 stage_out vdd bias_comp 0 comp_stage
cstage  stage_out 0 2f

.control
* Figures go into vectors made before the first analysis, which stay
* visible from the plots that follow.
let operating = vector(3)
let stop = settle_time + 2/ripple_frequency
op
let operating[0] = v(bias_comp)
let operating[1] = v(xbias.drain)
let operating[2] = -1e6*supply*i(vsupply)
save v(vdd) v(bias_comp)
tran 0.5n $&stop 0 0.5n

* ---------------------------------------------------------------- last period
let period = 1/ripple_frequency
let from = settle_time + period
let stop = settle_time + 2*period
meas tran bias_high max v(bias_comp) from=$&from to=$&stop
meas tran bias_low  min v(bias_comp) from=$&from to=$&stop
meas tran supply_middle when v(vdd)=$&supply fall=1 td=$&from
let middle = (bias_high + bias_low)/2
meas tran bias_cross  when v(bias_comp)=$&middle rise=1 td=$&from
let bias_gain = -1e3*(bias_high - bias_low)/(1e3*amplitude)
let lead = (supply_middle - bias_cross)/period
let bias_lead_deg = 360*(lead - floor(lead + 0.5))
let bias_comp_v = operating[0]
let reference_drain_v = operating[1]
let bias_power_uw = operating[2]
foreach figure bias_comp_v reference_drain_v bias_power_uw bias_gain bias_lead_deg
  let value = $figure
  echo $figure = $&value
end
quit
.endc

.end
