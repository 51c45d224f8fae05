* jitter: DC trip points of the threshold codes either side of 40 mV
.include @HEADER@
.include @NETLIST@
.param thcode=0 drive=10
.include @ROOT@/benches/jitter_core.sp

* Bisection over the codes on DC sweeps of the source from 22 to 67 V, a sense level of about
* 20 to 60 mV. A code whose DET is already high at the start trips below the sweep, and one
* whose DET never rises trips above it. Every code measured inside the sweep is printed, so
* the two codes either side of 40 mV are among them.
.control
let low = 0
let high = 2^@BITS@ - 1
while high - low > 1
  let code = floor((low + high) / 2)
  alterparam thcode = $&code
  reset
  dc vdrive 22 67 0.05
  let half = v(vdd)[0] / 2
  let last = length(v(det)) - 1
  if v(det)[0] > half
    let low = code
  else
    if v(det)[last] < half
      let high = code
    else
      let trip_source = -1
      let trip_sense = -1
      meas dc trip_source when v(det)=$&half rise=1
      meas dc trip_sense find v(sense_r) when v(det)=$&half rise=1
      echo "trip code $&code source $&trip_source sense $&trip_sense"
      if trip_sense < @TARGET@
        let low = code
      else
        let high = code
      end
    end
  end
end
.endc
.end
