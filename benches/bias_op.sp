Bias operating point

* supplies, the loads on their own so that the port current is the bias alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

xbias vdd vss vbp vbn vbr vbc vcmi vbo bias

* representative mirror loads
xtail tailload vbp vddl vddl sg13_lv_pmos w=288u l=0.5u ng=36
vtail tailload 0 0.4
xm6 m6load vbc vddl vddl sg13_lv_pmos w=64u l=0.5u ng=8
vm6 m6load 0 0.6
xload loadd vbn vss vss sg13_lv_nmos w=40u l=2u ng=4
vload loadd 0 0.3
xm16 nulld vbr nulls vss sg13_lv_nmos w=9.5u l=1u
vnulls nulls 0 0.35
vnulld nulld 0 0.35
rcmi vcmi vss 1g

.control
set num_threads=1
op

* currents and power from the supply port
let ibias = -i(vdd)
let power_mw = v(vdd) * ibias * 1e3
echo power_mw = $&power_mw

* needs the schematic: ID13 and the M16 replica
let id13_ua = @n.xbias.xm13.nsg13_lv_nmos[ids] * 1e6
let veff18 = v(vbr) - v(vbo) - @n.xbias.xm18.nsg13_lv_nmos[vth]
let vsd11 = v(vdd) - v(vbr)
echo id13_ua = $&id13_ua
echo vbr = $&v(vbr)
echo vgs7 = $&v(vbo)
echo veff16 = $&veff18
echo vsd11 = $&vsd11
echo vbp = $&v(vbp)
echo vbc = $&v(vbc)
echo vbn = $&v(vbn)
echo vcmi = $&v(vcmi)
.endc
.end
