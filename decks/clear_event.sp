* event {{event}}: both outputs at rest, the output's fall and the inverted output's rise
meas tran rest_fall find v(out) at={{start}}
meas tran inverted_rest_rise find v(out_n) at={{start}}
meas tran cell_fall trig v(reset_b) val={{in_mid}} fall=1 td={{start}} targ v(out) val={{out_fall_mid}} fall=1 td={{start}}
meas tran fall_transition trig v(out) val={{upper_fall}} fall=1 td={{start}} targ v(out) val={{lower_fall}} fall=1 td={{start}}
meas tran inverted_cell_rise trig v(reset_b) val={{in_mid}} fall=1 td={{start}} targ v(out_n) val={{out_rise_mid}} rise=1 td={{start}}
meas tran inverted_rise_transition trig v(out_n) val={{lower_rise}} rise=1 td={{start}} targ v(out_n) val={{upper_rise}} rise=1 td={{start}}
echo -n "clear point={{point}} event={{event}} " >> records.txt
print rest_fall >> records.txt
echo -n "clear point={{point}} event={{event}} " >> records.txt
print inverted_rest_rise >> records.txt
echo -n "clear point={{point}} event={{event}} " >> records.txt
print cell_fall >> records.txt
echo -n "clear point={{point}} event={{event}} " >> records.txt
print fall_transition >> records.txt
echo -n "clear point={{point}} event={{event}} " >> records.txt
print inverted_cell_rise >> records.txt
echo -n "clear point={{point}} event={{event}} " >> records.txt
print inverted_rise_transition >> records.txt
