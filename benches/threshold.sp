* threshold codes: the trip point of every code from 1 up past 60 mV, then of codes 39 and 63
.include core_harness.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}
xb PB33 NB PB12 VDD VDD33 0 bias

.save v(DET) v(HALF) v(SENSE_R) v(SENSE_D) v(TH0) v(TH1) v(TH2) v(TH3) v(TH4) v(TH5) v(xcore.outr) v(xcore.outd)

* Each run steps the code at every rise of DET and shifts SENSE_R down by 3 mV, so DET falls
* again at once and the ramp then climbs to the next code's trip. benches/threshold.py finds
* the trips and their codes in the waveforms.
.control
set wr_singlescale
set wr_vecnames

* codes 1 and up on a 0.15 mV/ns ramp, until a trip lies above 62 mV
alterparam c0=1
alterparam ramp_low=-0.25
alterparam ramp_high=1.4
alterparam ramp_time=1.8u
reset
let end_time = 1.8e-6
let code = 1
let shift = 0
let running = 1
stop when v(DET) > v(HALF)
tran 0.5n 1.8u
while running
  let last = length(time) - 1
  let trip = v(SENSE_R)[last] - v(SENSE_D)[last]
  if time[last] > end_time - 1e-9
    let running = 0
  else
    if trip > 0.062
      let running = 0
    else
      let code = code + 1
      let bit = 0
      while bit < 6
        let level = v(HALF)[last] * 2 * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
        alter vt$&bit dc = $&level
        let bit = bit + 1
      end
      let shift = shift - 0.0363
      alter vshift dc = $&shift
      delete all
      stop when v(DET) < v(HALF)
      resume
      let last = length(time) - 1
      if time[last] > end_time - 1e-9
        let running = 0
      else
        delete all
        stop when v(DET) > v(HALF)
        resume
      end
    end
  end
end
delete all
wrdata threshold_steps.dat v(DET) v(HALF) v(SENSE_R) v(SENSE_D) v(TH0) v(TH1) v(TH2) v(TH3) v(TH4) v(TH5) v(xcore.outr) v(xcore.outd)

* code 39 (about 100 mV at tt), then code 63, on a 0.21 mV/ns ramp from 40 mV
* reset reloads the circuit, which undoes every alter above.
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c5=1
alterparam ramp_low=0.242
alterparam ramp_high=1.8
alterparam ramp_time=1.2u
reset
let end_time = 1.2e-6
stop when v(DET) > v(HALF)
tran 0.5n 1.2u
let last = length(time) - 1
if time[last] < end_time - 1e-9
  let supply = 2 * v(HALF)[last]
  let bit = 0
  while bit < 6
    alter vt$&bit dc = $&supply
    let bit = bit + 1
  end
  alter vshift dc = -0.0363
  delete all
  stop when v(DET) < v(HALF)
  resume
  let last = length(time) - 1
  if time[last] < end_time - 1e-9
    delete all
    stop when v(DET) > v(HALF)
    resume
  end
end
delete all
wrdata threshold_top.dat v(DET) v(HALF) v(SENSE_R) v(SENSE_D) v(TH0) v(TH1) v(TH2) v(TH3) v(TH4) v(TH5) v(xcore.outr) v(xcore.outd)
.endc
.end
