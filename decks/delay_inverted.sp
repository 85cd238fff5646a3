* the inverted output: at rest before each measured input edge
meas tran inverted_rest_{{a_out}} find v(out_n) at={{a_start}}
meas tran inverted_rest_{{b_out}} find v(out_n) at={{b_start}}
meas tran inverted_cell_{{a_out}} trig v({{input}}) val={{a_in_mid}} {{a_in}}=1 td={{a_start}} targ v(out_n) val={{a_out_mid}} {{a_out}}=1 td={{a_start}}
meas tran inverted_cell_{{b_out}} trig v({{input}}) val={{b_in_mid}} {{b_in}}=1 td={{b_start}} targ v(out_n) val={{b_out_mid}} {{b_out}}=1 td={{b_start}}
meas tran inverted_{{a_out}}_transition trig v(out_n) val={{a_out_first}} {{a_out}}=1 td={{a_start}} targ v(out_n) val={{a_out_second}} {{a_out}}=1 td={{a_start}}
meas tran inverted_{{b_out}}_transition trig v(out_n) val={{b_out_first}} {{b_out}}=1 td={{b_start}} targ v(out_n) val={{b_out_second}} {{b_out}}=1 td={{b_start}}
echo -n "delay point={{point}} " >> records.txt
print inverted_rest_{{a_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print inverted_rest_{{b_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print inverted_cell_{{a_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print inverted_cell_{{b_out}} >> records.txt
echo -n "delay point={{point}} " >> records.txt
print inverted_{{a_out}}_transition >> records.txt
echo -n "delay point={{point}} " >> records.txt
print inverted_{{b_out}}_transition >> records.txt
