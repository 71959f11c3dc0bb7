* slicer: one PAM-4 decision, PMOS-input StrongARM with offset trim and RZ-to-NRZ latch
* q = 1 when in > ref plus offset and trim. Trim t5 is the sign, t4..t0 the magnitude (t0 the LSB).
* A positive trim (t5 = 0) lowers the threshold, so q = 1 for a lower in. cal = 1 ties the in-side gate to ref.

.subckt slicer in ref clk cal t0 t1 t2 t3 t4 t5 q vdd vss vth_shift_p=0 vth_shift_n=0
.param ajf=9.2e-16 pjf=6.8e-8

* clock inverter, reset while clk is low
* 10/4 fins: clk_b falls in 4 ps at ss (the evaluate edge) and rises in 8 ps
Nclk_n clk_b clk vss vss nmos_slvt l=20n nfin=10 adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}
Nclk_p clk_b clk vdd vdd pmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}

* tail and input pair
* 32 fins: 55 mV across the tail at ss, so the pair keeps its headroom at the top reference
Ntail tail clk_b vdd vdd pmos_slvt l=20n nfin=32 adej={32*ajf} asej={32*ajf} pdej={32*pjf} psej={32*pjf}
* 14 fins: largest even pair inside the 1.5 fF pin budget at ff, after the switch channel
* vth_shift_p and vth_shift_n are the mismatch bench's threshold draws, 0 everywhere else
Nin_p int_p gate_p tail vdd pmos_slvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf} delvtrand={vth_shift_p}
Nin_n int_n gate_n tail vdd pmos_slvt l=20n nfin=14 adej={14*ajf} asej={14*ajf} pdej={14*pjf} psej={14*pjf} delvtrand={vth_shift_n}

* cross-coupled pair
* 8 fins: one side's current with 0.1 V across at ss
Nup_p out_p out_n int_p vdd pmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
Nup_n out_n out_p int_n vdd pmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
* 3 fins: 6.5 ps regeneration time constant at ss, light on the outputs
Ndown_p out_p out_n vss vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Ndown_n out_n out_p vss vss nmos_slvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}

* resets
* 3 fins: outputs settle to 10 uV in the low phase at ss, so the next decision has no memory
Nreset_op out_p clk_b vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nreset_on out_n clk_b vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
* 2 fins: also sinks the charge that the tail node dumps through the pair during reset
Nreset_ip int_p clk_b vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}
Nreset_in int_n clk_b vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf}

* calibration switch
* 4 nmos + 1 pmos fins: the fastest transmission gate into the gate node that leaves the 14-fin pair inside
* the 1.5 fF pin budget at ff. A pmos fin gives a third of an nmos fin's conductance at the top reference for
* about the same channel charge, so the gate stays mostly nmos.
Ncal_in_n gate_p cal_b in vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ncal_in_p gate_p cal_t in vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ncal_ref_n gate_p cal_t ref vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ncal_ref_p gate_p cal_b ref vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* always on, so the ref side sees the same switch and kickback path as the in side
Ncal_dummy_n gate_n vdd ref vss nmos_slvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf}
Ncal_dummy_p gate_n vss ref vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* 1 fin each: static, but both switch gates must be stiff because a soft gate on the in switch holds the
* last symbol. cal_t is made here rather than taken from the pin, which six slicers share.
Ncalinv_n cal_b cal vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ncalinv_p cal_b cal vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ncalbuf_n cal_t cal_b vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Ncalbuf_p cal_t cal_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* set-reset latch
* 5/1 fins: set_b falls in 3.4 ps at ss and trips low on the rising out_n
Nset_n set_b out_n vss vss nmos_slvt l=20n nfin=5 adej={5*ajf} asej={5*ajf} pdej={5*pjf} psej={5*pjf}
Nset_p set_b out_n vdd vdd pmos_slvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* 10 fins: unit rise of 3.9 ps at ss into the 1.6 fF on q
Nq_up q set_b vdd vdd pmos_slvt l=20n nfin=10 adej={10*ajf} asej={10*ajf} pdej={10*pjf} psej={10*pjf}
* 8 fins: unit fall of 4 ps at ss into the same load, and about the load of Nset on out_n
Nq_down q out_p vss vss nmos_slvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf}
* 1 fin: qb follows q
Nqb_n qb q vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nqb_p qb q vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* 1 fin rvt: holds q through the low phase, weak against the 10- and 8-fin drivers
Nkeep_n q qb vss vss nmos_rvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nkeep_p q qb vdd vdd pmos_rvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}

* offset trim
* 3 fins: triode sinks whose conductance follows their gate, 0.3 V of gate swing for 50 mV of trim
Nsink_p int_p sink_p vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
Nsink_n int_n sink_n vss vss nmos_lvt l=20n nfin=3 adej={3*ajf} asej={3*ajf} pdej={3*pjf} psej={3*pjf}
* 1 fin each: static selectors, dac to the side that the sign names and zero to the other
Nsel_pd sink_p t5 dac vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsel_nz sink_n t5 zero vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsel_pz sink_p t5_b zero vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Nsel_nd sink_n t5_b dac vdd pmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
* 1 fin with a 1 MOhm load: t5_b only gates the selectors, 0.7 uA when t5 = 1
Nsign t5_b t5 vss vss nmos_lvt l=20n nfin=1 adej={1*ajf} asej={1*ajf} pdej={1*pjf} psej={1*pjf}
Rsign vdd t5_b {1e6*rscale}

* magnitude ladder: dac = vdd*(0.5 + 0.32*m/31) behind 100 kOhm, zero = vdd/2 behind the same
Rdac0 t0 dac {9.6e6*rscale}
Rdac1 t1 dac {4.8e6*rscale}
Rdac2 t2 dac {2.4e6*rscale}
Rdac3 t3 dac {1.2e6*rscale}
Rdac4 t4 dac {600e3*rscale}
Rdac_up vdd dac {200e3*rscale}
Rdac_down dac vss {560e3*rscale}
Rzero_up vdd zero {200e3*rscale}
Rzero_down zero vss {199.4e3*rscale}
* holds the sink gates through the kick of the integration nodes
Cdec_p sink_p vss {2f*cscale}
Cdec_n sink_n vss {2f*cscale}

* wire load
Cw_clk_b clk_b vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_int_p int_p vss {0.15f*wire}
Cw_int_n int_n vss {0.15f*wire}
Cw_out_p out_p vss {0.15f*wire}
Cw_out_n out_n vss {0.15f*wire}
Cw_gate_p gate_p vss {0.15f*wire}
Cw_gate_n gate_n vss {0.15f*wire}
Cw_cal_b cal_b vss {0.15f*wire}
Cw_cal_t cal_t vss {0.15f*wire}
Cw_set_b set_b vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_sink_p sink_p vss {0.15f*wire}
Cw_sink_n sink_n vss {0.15f*wire}
Cw_t5_b t5_b vss {0.15f*wire}
Cw_dac dac vss {0.15f*wire}
Cw_zero zero vss {0.15f*wire}
.ends slicer
