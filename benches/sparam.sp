* qcirc_2g4 S-parameters at the code that the calibration loop finds, and |S31| at every code

Xdut TX ANT RX VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 qcirc_2g4
VDD VDD 0 {vdd}

* 50 ohm ports, one driven at a time with an EMF of 1 V; port 1 also carries the calibration tone
* ngspice's trapezoidal rule at a fixed step h answers a tone of w as the circuit answers (2 / h) tan(w h / 2),
* 5.5 % higher at 8 steps a cycle, so the tone is set that much under the band centre and the step is held at
* an eighth of its cycle. The step must stay fixed for this, so the signoff configuration raises xtrtol, which
* XSPICE puts in place of trtol.
.param fcal = {(fstart + fstop) / 2}
.param steps = 8
.param ftone = {fcal * (3.141592653589793 / steps) / tan(3.141592653589793 / steps)}
.param tone = 20m
V1 P1 0 dc 0 ac 0 sin(0 {tone} {ftone})
R1 P1 TX 50
V2 P2 0 dc 0 ac 0
R2 P2 ANT 50
V3 P3 0 dc 0 ac 0
R3 P3 RX 50

* TRIM is the search's output in the transient. XSPICE outputs return to the search's first state in every
* operating point, so the .ac runs set the code on the sources in series.
VT0 TRIM0 DT0 dc 0
VT1 TRIM1 DT1 dc 0
VT2 TRIM2 DT2 dc 0
VT3 TRIM3 DT3 dc 0
.include benches/trim_search.inc
Xsearch CLK BEATS WORSE Q0 Q1 Q2 Q3 DONE trim_search vdd={vdd} state_file="$ROOT/benches/trim_search.state"

* Buffer the search's outputs. A dac_bridge that drives the extracted TRIM nets itself holds the time
* step under a picosecond.
EDT0 DT0 0 Q0 0 1
EDT1 DT1 0 Q1 0 1
EDT2 DT2 0 Q2 0 1
EDT3 DT3 0 Q3 0 1
RQ0 Q0 0 1meg
RQ1 Q1 0 1meg
RQ2 Q2 0 1meg
RQ3 Q3 0 1meg

* search clock: each code is held for a whole number of tone cycles and decided on the rising edge that
* ends its period, so that every reading falls at the same phase of the tone. The first code is the operating
* point's, so its period is half as long. A code step across the carry leaves 5 % of itself in the detector
* after 48 cycles at tt and about 12 % at ss_hot, and 32 cycles were too few at ss_hot.
.param cycles = 48
.param period = {cycles / ftone}
.param first = {period / 2}
.param edge = 20p
VCLK CLK 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2} {period})

* detector: the tone's fundamental at RX against a through path, as 20 log10 |S31| at the calibration
* frequency, from I/Q products with the tone, each filtered by four 0.5 ns poles. The harmonics of the
* residual near its null are a third of its fundamental, so an envelope detector would misread it.
.param wtone = {2 * 3.141592653589793 * ftone}
.param scale = {100 / (tone / 2)}
BMIXI MIXI 0 V = scale * v(RX) * cos(wtone * time)
BMIXQ MIXQ 0 V = scale * v(RX) * sin(wtone * time)
XLOWI MIXI LOWI lowpass
XLOWQ MIXQ LOWQ lowpass
BDETECT DETECT 0 V = 10 * log10(max(4 * (v(LOWI) ^ 2 + v(LOWQ) ^ 2), 1e-12)) - 40

.subckt lowpass IN OUT
R1 IN P1 500
C1 P1 0 1p
B1 Q1 0 V = v(P1)
R2 Q1 P2 500
C2 P2 0 1p
B2 Q2 0 V = v(P2)
R3 Q2 P3 500
C3 P3 0 1p
B3 Q3 0 V = v(P3)
R4 Q3 OUT 500
C4 OUT 0 1p
.ends lowpass

* comparator: the reading is sampled over the tone cycle that ends 0.1 ns before each edge and passed on
* 0.1 ns after it, so that at each edge BEATS and WORSE compare the period's reading with the one before;
* each is positive where the difference passes the threshold
.param threshold = 1m
.param window = {1 / ftone}
VSAMPLE SAMPLE 0 pulse(0 {vdd} {first - window - 0.1n} {edge} {edge} {window - 2 * edge} {period})
VPASS PASS 0 pulse(0 {vdd} {first + 0.1n} {edge} {edge} {window - 2 * edge} {period})
SNOW DETECT NOW SAMPLE 0 track
CNOW NOW 0 1p
ENOW HELD 0 NOW 0 1
SBEFORE HELD BEFORE PASS 0 track
CBEFORE BEFORE 0 1p
.model track sw(vt = {vdd / 2} vh = 0 ron = 1 roff = 1e15)
BBEATS BEATS 0 V = v(BEFORE) - v(NOW) - threshold
BWORSE WORSE 0 V = v(NOW) - v(BEFORE) - threshold

.csparam fstart = {fstart}
.csparam fstop = {fstop}
.csparam fcal = {fcal}
.csparam ftone = {ftone}
.csparam period = {period}
.csparam steps = {steps}
.csparam supply = {vdd}

* KLU halves the transient's time on the extracted cell
.option klu

.control
set filetype = binary

* find the search's first state, whose code XSPICE outputs take again in every operating point
op
let initial_code = 0
let weight = 1
foreach bit 0 1 2 3
  if v(DT$bit) > supply / 2
    let initial_code = initial_code + weight
  end
  let weight = 2 * weight
end
set initial_code = "$&initial_code"

* run the calibration loop
* The search asserts DONE at its end, and its longest path through the table is 72 periods.
let step = 1 / (steps * ftone)
let stop = 80 * period
let finished = 0.9 * supply
stop when v(DONE) > $&finished
tran $&step $&stop
write loop.raw v(CLK) v(DONE) v(NOW) v(DT0) v(DT1) v(DT2) v(DT3)
let last = length(v(DONE)) - 1
let code = 0
let weight = 1
foreach bit 0 1 2 3
  let level = v(DT$bit)[last]
  if level > supply / 2
    let code = code + weight
  end
  let weight = 2 * weight
end
let done_level = v(DONE)[last]
print code done_level

* drive TRIM with the loop's code
* The sources in series carry its difference from the first state's code.
let rest = code
let initial = $initial_code
foreach bit 0 1 2 3
  let bit_level = supply * (rest - 2 * floor(rest / 2) - initial + 2 * floor(initial / 2))
  alter VT$bit dc = $&bit_level
  let rest = floor(rest / 2)
  let initial = floor(initial / 2)
end

op
let vx_v = v(xdut.X)
let vrxi_v = v(xdut.RXI)
let vb_cd_v = v(xdut.VB_CD)
let vb_cs_v = v(xdut.VB_CS)
let trim_v = v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)
print vx_v vrxi_v
print vb_cd_v vb_cs_v
print trim_v

* step the band in 10 MHz points so that its centre is one of them
let points = floor((fstop - fstart) / 10e6 + 0.5) + 1
set points = $&points

alter @V1[acmag] = 1
ac lin $points $&fstart $&fstop
write port1.raw v(TX) v(ANT) v(RX)
alter @V1[acmag] = 0

alter @V2[acmag] = 1
ac lin $points $&fstart $&fstop
write port2.raw v(TX) v(ANT) v(RX)
alter @V2[acmag] = 0

alter @V3[acmag] = 1
ac lin $points $&fstart $&fstop
write port3.raw v(TX) v(ANT) v(RX)
alter @V3[acmag] = 0

* sweep every code at the calibration frequency
alter @V1[acmag] = 1
foreach sweep 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $sweep
  let initial = $initial_code
  foreach bit 0 1 2 3
    let bit_level = supply * (rest - 2 * floor(rest / 2) - initial + 2 * floor(initial / 2))
    alter VT$bit dc = $&bit_level
    let rest = floor(rest / 2)
    let initial = floor(initial / 2)
  end
  ac lin 1 $&fcal $&fcal
  write sweep{$sweep}.raw v(TX) v(RX)
end
.endc
.end
