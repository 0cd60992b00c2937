Power measurement case
* vdd feeds 1.2 kohm and a 1 mA load pulsed for half the run
vdd vdd 0 1.2
rload vdd 0 1.2k
iload vdd 0 pulse(0 1m 10n 1n 1n 49n 200n)
* vrefp delivers and vrefn absorbs 1 mA through 700 ohm
vrefp vrefp 0 0.75
vrefn vrefn 0 0.05
rref vrefp vrefn 700
.control
set wr_vecnames
tran 1n 100n
wrdata power_sources.txt i(vdd) i(vrefp) i(vrefn) v(vdd)
.endc
.end
