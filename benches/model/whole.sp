* model, whole run: the macro at the Psat drive, which the fit does not use
* The top level (spice/poppy_vband.spice) comes from the bench script, from the project being run.
.param f0=60g pdrive=6
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* RF SOURCE
* +6 dBm from the start with EN held high; 3 ns, of which the last 1.5 ns are two windows
brf rf_emf 0 v = sqrt(0.4*pwr(10, pdrive/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

.control
set noaskquit
save rfout vpa_src#branch vdrv_src#branch vbias_src#branch
tran 0.2604166667p 3n 0 0.2604166667p
rusage time
linearize

* WINDOWS
* 45 periods each, the later one gives the figure
let samples = 64*45
let last = length(time) - 1
let mid = last - samples
let first = mid - samples
let tw = time[mid,last-1]
let vw = v(rfout)[mid,last-1]
let h1 = sqrt(mean(vw*cos(2*pi*60e9*tw))^2 + mean(vw*sin(2*pi*60e9*tw))^2)
let pout = 10*log10(2*h1^2/50/1e-3)
let tw = time[first,mid-1]
let vw = v(rfout)[first,mid-1]
let h1 = sqrt(mean(vw*cos(2*pi*60e9*tw))^2 + mean(vw*sin(2*pi*60e9*tw))^2)
let early = 10*log10(2*h1^2/50/1e-3)
let ipa_ma = -1e3*mean(vpa_src#branch[mid,last-1])
let idrv_ma = -1e3*mean(vdrv_src#branch[mid,last-1])
let ibias_ma = -1e3*mean(vbias_src#branch[mid,last-1])
echo "whole 6 pout $&pout early $&early ipa $&ipa_ma idrv $&idrv_ma ibias $&ibias_ma"
.endc
