* stagerect bench: rectifier transient (short form)
* variant {variant}  corner mos={mos} cap={cap}  T={temp} C  A={amp} V at {freq} Hz
* Ideal sine source at the RF port (stimulus), ideal RL and CL (bench load).
* Starts from .ic near the settled state (the .ic pins the OP, no uic) and records {ncyc} RF cycles;
* the analysis measures the last cycles (delivered power = mean v*i at the port).
.lib cornerMOShv.lib {mos}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
.include {netlist}
.options {options}
.temp {temp}
Vin rf 0 sin(0 {amp} {freq})
X1 rf vout 0 {subckt}
RL vout 0 {rl}
CL vout 0 {cl}
.ic {ic}
.tran {tstep} {tstop} {tsave} {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {out} v(rf) i(vin) v(vout) {extra}
.endc
.end
