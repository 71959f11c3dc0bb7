* clk_rx, behavioural stand-in
.subckt clk_rx fck_p fck_n ck vdd vss
rtp fck_p vss {50*rscale}
rtn fck_n vss {50*rscale}
bcmp c vss v = {vdd}/2 + {vdd}/2*tanh(200*(v(fck_p) - v(fck_n)))
rf c ck 1k
cf ck vss 5f
.ends clk_rx
