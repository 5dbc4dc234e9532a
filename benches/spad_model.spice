* SPAD bench model: 1 pF anode, 3 V excess bias, 1 kOhm, 100 uA latching, re-arm below 0.3 V
* Bench part, not IP. trig carries a 1 V pulse at each arrival time.
.subckt spad_model anode trig
.param vex=3 rd=1k ilatch=100u varm=0.3 cspad=1p

* junction, pad and ESD
Cspad anode 0 {cspad}

* avalanche state: set by an arrival while armed, held while the current stays above the latching level
* The state node relaxes in about 10 ps towards its target; tanh keeps the target smooth for the integrator.
.func sig(x, w) {0.5*(1 + tanh(x/w))}
Cstate state 0 1p
Bstate 0 state I = 0.1*( max(sig(v(trig)-0.5, 0.05)*sig({varm}-v(anode), 0.01), sig(v(state)-0.5, 0.05)*sig(({vex}-v(anode))/{rd}-{ilatch}, 2u)) - v(state) )

* avalanche current into the anode
Bav 0 anode I = v(state)*max({vex}-v(anode), 0)/{rd}
.ends spad_model
