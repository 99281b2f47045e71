* BIAS CURRENT
* 10 uA from the bench through 10 MOhm in parallel with 1 pF
ibias_source 0 ibias 10u
rbias_source ibias 0 10meg
cbias_source ibias 0 1p

* REFERENCE
vref ref_drive 0 0.6
rref ref_drive ref 10

* BRIDGE
* Thevenin view of a half bridge excited at 1.2 V with 1 kOhm arms
rbridge bridge inp 500

* PIN DRIVERS
rtm1 tm1_drive tm1 1k
rtm0 tm0_drive tm0 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k

* LOADS
cout out 0 2p
rtest test 0 1meg
ctest test 0 50p
