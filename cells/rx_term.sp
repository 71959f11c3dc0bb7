* rx_term: receiver termination

.subckt rx_term pad vss
* untrimmed ground termination, so the received levels follow rscale and the thresholds are trained
Rterm pad vss {50*rscale}
.ends rx_term
