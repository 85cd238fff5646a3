* point {{point}}: input slew {{slew}} s, load {{load}} F
{{alter}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
* output at rest before each measured input edge
meas tran rest_{{a_out}} find v(out) at={{a_start}}
meas tran rest_{{b_out}} find v(out) at={{b_start}}
meas tran cell_{{a_out}} trig v({{input}}) val={{a_in_mid}} {{a_in}}=1 td={{a_start}} targ v(out) val={{a_out_mid}} {{a_out}}=1 td={{a_start}}
meas tran cell_{{b_out}} trig v({{input}}) val={{b_in_mid}} {{b_in}}=1 td={{b_start}} targ v(out) val={{b_out_mid}} {{b_out}}=1 td={{b_start}}
meas tran {{a_out}}_transition trig v(out) val={{a_out_first}} {{a_out}}=1 td={{a_start}} targ v(out) val={{a_out_second}} {{a_out}}=1 td={{a_start}}
meas tran {{b_out}}_transition trig v(out) val={{b_out_first}} {{b_out}}=1 td={{b_start}} targ v(out) val={{b_out_second}} {{b_out}}=1 td={{b_start}}
echo -n "delay point={{point}} " >> records.txt
print rest_{{a_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print rest_{{b_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print cell_{{a_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print cell_{{b_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print {{a_out}}_transition >> records.txt
echo -n "delay point={{point}} " >> records.txt
print {{b_out}}_transition >> records.txt
{{inverted}}