* stagerect bench: rectifier cold start
* variant {variant}  corner mos={mos} cap={cap} res={res}  T={temp} C  A={amp} V at {freq} Hz
* Every node starts at 0 V (uic: no operating point); the RF amplitude ramps from 0 to {amp} V
* over {tramp} s and then holds. Ideal sine source (stimulus), ideal RL and CL (bench load).
* The analysis reads v(vout) and the reference node to tell a start from a dead chain.
.lib cornerMOShv.lib {mos}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
.include {netlist}
.options {options}
.temp {temp}
Bamp env 0 v = min(time / {tramp}, 1) * {amp}
Bin rf 0 v = v(env) * sin(2 * pi * {freq} * time)
X1 rf vout 0 {subckt}
RL vout 0 {rl}
CL vout 0 {cl}
.tran {tstep} {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
linearize v(vout) {extra}
wrdata {out} v(vout) {extra}
.endc
.end
