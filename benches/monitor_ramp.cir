* stagerect monitor bench: slow rail ramp up then down (thresholds, hysteresis, Iq, PG at 0.7 V)
* corner {mos} / {res}  T={temp} C  seed={seed}
* vdd: 0 -> {vhi} V in {tr} s, hold {th} s, {vhi} -> {vlo} V in {tr} s
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.options seed={seed} gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.temp {temp}
.include {cell}
Vdd vdd 0 PWL(0 0 {tr} {vhi} {t2} {vhi} {t3} {vlo})
X1 vdd pg 0 {sub}
Cl pg 0 10f
.tran {tstep} {t3} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {out} v(vdd) v(pg) i(vdd)
.endc
.end
