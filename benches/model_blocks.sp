wakdet model, gain to the rectifier gates and the load's poles

vdd vdd 0 {vdd}
.param precharge_high=0
.include benches/gain_bias.inc

* small-signal current into the fold mirror, beside the rectifier
iload d_sig 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

echo "gain from the I+ source EMF to the gate pair"
alter vemf_ip ac=1
ac dec 40 1k 100meg
wrdata gain.txt v(g_ip) v(g_in)

echo "load from the rectifier current to vdet"
alter vemf_ip ac=0
alter iload ac=1
ac dec 40 1k 10meg
wrdata load.txt v(vdet)
.endc
.end
