known loop gain for the double-injection probe
* Integrator gm/C0 with an ideal buffer into R2-C2, closed through the probe onto a node that is
* also loaded by Rg = R2. Closed, Rg halves the divider and doubles its pole, so
* T = (gm/(s C0)) (1/2) / (1 + s R2 C2 / 2). With gm/(2 C0) = 2 pi 1 MHz and 2/(R2 C2) = 2 pi 1 MHz
* the loop crosses at 786.2 kHz with 51.83 deg of margin. A voltage-only probe, which misses Rg,
* reads 1.00 MHz and 53.1 deg, and a loop of the wrong sign reads 231.8 deg.
gfwd out 0 g 0 1u
c0 out 0 {1e-6/(2*2*3.141592653589793*1e6)}
ebuf buf 0 out 0 1
r2 buf f 100k
c2 f 0 {2/(2*3.141592653589793*1e6*1e5)}
rg g 0 100k
vloop f g dc 0 ac 1
iloop 0 g dc 0 ac 0
.control
set num_threads=1
ac dec 200 1k 100meg
alter vloop acmag=0
alter iloop acmag=1
ac dec 200 1k 100meg
let tv = -ac1.v(f)/ac1.v(g)
let ia = ac2.i(vloop)
let ti = -ia/(1+ia)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac ph find tph at=fc
let pm_deg = 180 + ph
print pm_deg
print fc
.endc
.end
