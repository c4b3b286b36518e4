* Known two-pole loop for the double-injection loop-gain method of the loop bench
* gm 1 mS into 100 kOhm || 10 pF, buffered through 1 kOhm into 10 kOhm || 100 pF
VREF r 0 0
G1 a 0 x r 1m
RA a 0 100k
CA a 0 10p
E2 b 0 a 0 1
R2 b y 1k
C2 y 0 100p
RL x 0 10k
VINJ x y dc 0 ac 0
IINJ 0 x dc 0 ac 0
.control
set num_threads=1
alter vinj acmag=1
ac dec 40 1k 1G
let tv = -v(y)/v(x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1G
let ti = i(vinj)/(1 - i(vinj))
let tv1 = ac1.tv
let t = (tv1*ti - 1)/(tv1 + ti + 2)
let tm = db(t)
meas ac fc when tm=0 fall=last
let ph = cph(t)*180/pi
meas ac phc find ph at=fc
let pm = 180 + phc
echo "fc_hz = $&fc"
echo "pm_deg = $&pm"
.endc
.end
