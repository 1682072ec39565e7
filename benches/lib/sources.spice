* bench sources with real impedances

* supply: bond resistance and inductance, local decoupling
.subckt supply src vdd vss
Rs src mid 2 noisy=0
Ls mid vdd 2n
Cdec vdd vss 100p
.ends supply

* vref, 0.9 V through 2 kOhm
.subckt vref_src vref vss
Vref src vss dc 0.9
Rs src vref 2k noisy=0
.ends vref_src

* iref, 1 uA with 50 MOhm of output resistance to vdd, as from an on-chip
* reference, so supply ripple reaches the bias. The 1 uA itself is drawn from
* outside the readout supply, which keeps it out of the idle current.
.subckt iref_src iref vdd vss
Iref vss iref dc 1u
Rp vdd iref 50meg noisy=0
.ends iref_src
