lo_buffer alone at 2.45 GHz into 100 fF loads
.param freq=2.45e9 amp=0.5 tstart=2n
.csparam vsupply={vdd}
.csparam freq={freq}

* supply and tank drive
vsup supply 0 {vdd}
rsup supply vdd 0.5
vgnd vss 0 0
vsrcp srcp 0 sin({vdd} {amp} {freq} {tstart} 0 0)
vsrcn srcn 0 sin({vdd} {amp} {freq} {tstart} 0 180)
rtankp srcp inp 300
rtankn srcn inn 300

xdut vdd vss inp inn outp outn lo_buffer
cloadp outp 0 100f
cloadn outn 0 100f

.save v(inp) v(inn) v(outp) v(outn) i(vsup)
.tran 0.5p 32n 0 2p

.control
run
linearize v(inp) v(inn) v(outp) v(outn) i(vsup)

* last 24 cycles, whole periods only
let period = 1/freq
let dt = time[1] - time[0]
let cycle = period/dt
let ncycles = 24
let last = length(time) - 1
let first = last - floor(ncycles*cycle + 0.5)
let t = time[first,last-1]
let omega = 2*pi*freq

* worst high and low level of each output
* the levels start at the rails because overshoot past a rail is not swing
let highp = vsupply
let lowp = 0
let highn = vsupply
let lown = 0
let k = 0
while k < ncycles
  let a = first + floor(k*cycle)
  let b = first + floor((k + 1)*cycle) - 1
  let segp = v(outp)[a,b]
  let segn = v(outn)[a,b]
  let highp = (highp + vecmax(segp) - abs(highp - vecmax(segp)))/2
  let lowp = (lowp + vecmin(segp) + abs(lowp - vecmin(segp)))/2
  let highn = (highn + vecmax(segn) - abs(highn - vecmax(segn)))/2
  let lown = (lown + vecmin(segn) + abs(lown - vecmin(segn)))/2
  let k = k + 1
end
let swingp = (highp - lowp)/vsupply
let swingn = (highn - lown)/vsupply
let swing_pct = 100*(swingp + swingn - abs(swingp - swingn))/2

* rising differential crossings from the centre and width of each high phase
let diffin = v(inp)[first,last-1] - v(inn)[first,last-1]
let diffout = v(outp)[first,last-1] - v(outn)[first,last-1]
let upin = diffin gt 0
let upout = diffout gt 0
let dutyin = mean(upin)
let duty_pct = 100*mean(upout)
let centrein = cph(mean(upin*cos(omega*t)) + j(mean(upin*sin(omega*t))))/omega
let centreout = cph(mean(upout*cos(omega*t)) + j(mean(upout*sin(omega*t))))/omega
let lag = (centreout - centrein) - (duty_pct/100 - dutyin)*period/2
let delay_ps = 1e12*(lag - period*floor(lag/period))

let idd_ma = -1e3*mean(i(vsup)[first,last-1])

print swing_pct duty_pct delay_ps idd_ma
.endc
.end
