* PGA held in a phase

* Tie levels, set by the bench from a transient of the same circuit before any held analysis
vhsum nhsum 0 {vdd/4}
vhfb nhfb 0 {vdd/2}
vhldp nhldp 0 {vdd/2}
vhldn nhldn 0 {vdd/2}
vhtrim nhtrim 0 {vdd/2}
vhja nhja 0 {vdd/2}
vhjb nhjb 0 {vdd/2}
vhjc nhjc 0 {vdd/2}
vhjd nhjd 0 {vdd/2}

* Bench-side DC paths for the nodes that only capacitors hold: the summing nodes and vcmfb in p2,
* vcmfb and the next-stage capacitors in p1. Each is an ideal inductor in series with a resistor.
* The inductor is a short at DC, so the tie beats any leakage, and is open and noiseless in .ac and
* .noise (1 GH is 6 Tohm at 1 kHz). An ideal inductor is used only because it stays on the bench
* side and is open in .ac and .noise; none joins the IP's blocks. The resistor is 1 ohm where a tie holds a node and 1 Tohm where it
* must let go (during the transient, and on a node that a switch drives in that phase). The bench
* sets each inductor to 1 GH only for the held analyses: at that value L/dt swamps the transient's
* matrix, so the netlist gives 1 nH.
lhp sump nhp 1n
rhp nhp nhsum 1t noisy=0
lhn sumn nhn 1n
rhn nhn nhsum 1t noisy=0
lhfb vcmfb nhf 1n
rhfb nhf nhfb 1t noisy=0
lhldp xfix.ldp nhlp 1n
rhldp nhlp nhldp 1t noisy=0
lhldn xfix.ldn nhln 1n
rhldn nhln nhldn 1t noisy=0

* The OTA's CM trim integrates stage 1's CM over whole periods, rectified by the signal, which a DC
* solution cannot reproduce, so the held analyses tie it to the transient's level as well.
lhtrim xota.trim nhtr 1n
rhtrim nhtr nhtrim 1t noisy=0

* In p2 the join nets and the bottom plates on them hold the input CM on capacitors alone, and in
* p1 the join nets float, so the held analyses tie each to its level at the end of the transient's p2.
lhja ja nhjat 1n
rhja nhjat nhja 1t noisy=0
lhjb jb nhjbt 1n
rhjb nhjbt nhjb 1t noisy=0
lhjc jc nhjct 1n
rhjc nhjct nhjc 1t noisy=0
lhjd jd nhjdt 1n
rhjd nhjdt nhjd 1t noisy=0

* Register state of a run at this gain: gain code loaded and reset released. A DC solution leaves a
* latch in either state and ignores .nodeset here, so each register's holding node (net5 of the kit's
* cell) is tied through 1 kohm to its level in the held analyses. The tie carries no current once
* the latch agrees.
rset_run xctrl.xreg_logic_core_run.net5 nset_run 1t noisy=0
rset_code1 xctrl.xreg_logic_core_code_1.net5 nset_code1 1t noisy=0
rset_code0 xctrl.xreg_logic_core_code_0.net5 nset_code0 1t noisy=0
vset_run nset_run 0 {vdd}
vset_code1 nset_code1 0 {g1v}
vset_code0 nset_code0 0 {g0v}
