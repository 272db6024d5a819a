* I and Q tone behind the 2 kOhm source

* The deck defines tone_level(t), the differential peak of each of I and Q. Q
* lags I by 90 degrees less phase_error.
.func tone_phase(t) {6.283185307*fif*(t - t_tone)}
bip ip_s 0 v={vcm + tone_level(time)/2*sin(tone_phase(time))}
bin in_s 0 v={vcm - tone_level(time)/2*sin(tone_phase(time))}
bqp qp_s 0 v={vcm + tone_level(time)/2*sin(tone_phase(time) - 1.570796327 + phase_error*0.01745329)}
bqn qn_s 0 v={vcm - tone_level(time)/2*sin(tone_phase(time) - 1.570796327 + phase_error*0.01745329)}
rsip ip_s in_ip 2k
rsin in_s in_in 2k
rsqp qp_s in_qp 2k
rsqn qn_s in_qn 2k
