* two ideal halves of known S-matrix, measured as the lnad sp bench measures
* half a runs from port1 (RF_INP) to port3 (RF_OUTP), half b from port2 (RF_INN) to
* port4 (RF_OUTN); each port is a matched 50 ohm Thevenin source of twice its outgoing
* wave b, and the incident wave is a = V - Vs/2. S21 of each half has one pole at fc
* and is scaled by the gain setting: steps step1, step2, step3 in dB over setting 0.
* cross couples the two inputs' reflections, so Sdd11 = s11 - cross, Scc11 = s11 + cross;
* half b's pole may sit at fcb apart from half a's
.param s11=0.2 s12=0.1 s21a=-3 s21b=-3 s22=0.3 cross=0 fc=2.44e9
.param fcb={fc}
.param step1={20*log10(2)} step2={20*log10(2)} step3={20*log10(2)}
.param level1={pwr(10, step1/20)} level2={pwr(10, (step1 + step2)/20)}
.param level3={pwr(10, (step1 + step2 + step3)/20)}
vcode code 0 dc 0
blevel level 0 v = v(code) < 0.5 ? 1 : v(code) < 1.5 ? level1 : v(code) < 2.5 ? level2 : level3
vemf1 emf1 0 dc 0 ac 0
vemf2 emf2 0 dc 0 ac 0
vemf3 emf3 0 dc 0 ac 0
vemf4 emf4 0 dc 0 ac 0
rsource1 emf1 port1 50
rsource2 emf2 port2 50
rsource3 emf3 port3 50
rsource4 emf4 port4 50
rinner1 inner1 port1 50
rinner2 inner2 port2 50
rinner3 inner3 port3 50
rinner4 inner4 port4 50
bwave1 wave1 0 v = v(port1) - v(inner1)/2
bwave2 wave2 0 v = v(port2) - v(inner2)/2
bwave3 wave3 0 v = v(port3) - v(inner3)/2
bwave4 wave4 0 v = v(port4) - v(inner4)/2
rpolea wave1 polea 1k
cpolea polea 0 {1/(2*3.141592653589793*1k*fc)}
rpoleb wave2 poleb 1k
cpoleb poleb 0 {1/(2*3.141592653589793*1k*fcb)}
bout1 inner1 0 v = 2*(s11*v(wave1) + cross*v(wave2) + s12*v(wave3))
bout2 inner2 0 v = 2*(s11*v(wave2) + cross*v(wave1) + s12*v(wave4))
bout3 inner3 0 v = 2*(s21a*v(level)*v(polea) + s22*v(wave3))
bout4 inner4 0 v = 2*(s21b*v(level)*v(poleb) + s22*v(wave4))
.control
set num_threads=1
foreach g 0 1 2 3
  alter vcode dc = $g
  foreach k 1 2 3 4
    alter vemf1 acmag = 0
    alter vemf2 acmag = 0
    alter vemf3 acmag = 0
    alter vemf4 acmag = 0
    alter vemf{$k} acmag = 1
    ac lin 11 2.401e9 2.495e9
    write lnad_band_g{$g}_p{$k}.raw frequency v(port1) v(port2) v(port3) v(port4)
    ac dec 10 10e6 10e9
    write lnad_wide_g{$g}_p{$k}.raw frequency v(port1) v(port2) v(port3) v(port4)
  end
end
.endc
.end
