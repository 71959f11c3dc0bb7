* clk_rx: forwarded clock receiver, 6 GHz pair in, full-swing ck out

.subckt clk_rx fck_p fck_n ck vdd vss
.param ajf=9.2e-16 pjf=6.8e-8

* ground termination
Rterm_p fck_p vss {50*rscale}
Rterm_n fck_n vss {50*rscale}

* tail reference
Nref bias bias vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: 35 uA diode at 0.42 V
Rref bias vss {8k*rscale} $ (vdd - 0.42 V) / 35 uA, so rscale cancels in the drain common mode
Ntail tail bias vdd vdd pmos_lvt l=20n nfin=16 adej={16*ajf} asej={16*ajf} pdej={16*pjf} psej={16*pjf} $ 16 fins: four times the reference, 125 uA at 0.25 V

* input pair
Nin_p drain_p fck_p tail vdd pmos_lvt l=20n nfin=12 adej={12*ajf} asej={12*ajf} pdej={12*pjf} psej={12*pjf} $ 12 fins: gm/ID about 11 at 62 uA a side
Nin_n drain_n fck_n tail vdd pmos_lvt l=20n nfin=12 adej={12*ajf} asej={12*ajf} pdej={12*pjf} psej={12*pjf} $ 12 fins: same
Rload_p drain_p vss {2.5k*rscale} $ 160 mV drain common mode keeps the pair saturated at a 40 mV input
Rload_n drain_n vss {2.5k*rscale} $ same

* trip point replica
Nrep_n mid mid vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: copy of a slicing inverter
Nrep_p mid mid vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same

* ac coupling onto the replica level
* The slicers see only the swing of the drains, so their threshold is the replica's trip point whatever
* the input common mode. The 0.2 ns time constant means ck is good about 1.5 ns after the clock starts.
Ccouple_p drain_p gate_p {20f*cscale} $ 20 times the slicer input
Ccouple_n drain_n gate_n {20f*cscale} $ same
Rbias_p mid gate_p {10k*rscale} $ high-pass at 0.8 GHz
Rbias_n mid gate_n {10k*rscale} $ same

* slicing inverters
Nslice_p_n slice_p gate_p vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: as the second stage
Nslice_p_p slice_p gate_p vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: 1:1 like the keepers
Nslice_n_n slice_n gate_n vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: as the second stage
Nslice_n_p slice_n gate_n vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: 1:1 like the keepers

* second stage
Ndrive_p_n drive_p slice_p vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: FO2 into the output stage
Ndrive_p_p drive_p slice_p vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same
Ndrive_n_n drive_n slice_n vss vss nmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same
Ndrive_n_p drive_n slice_n vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajf} asej={4*ajf} pdej={4*pjf} psej={4*pjf} $ 4 fins: same

* cross-coupled keepers
Nkeep_p_n drive_p drive_n vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: half the second stage
Nkeep_p_p drive_p drive_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nkeep_n_n drive_n drive_p vss vss nmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same
Nkeep_n_p drive_n drive_p vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajf} asej={2*ajf} pdej={2*pjf} psej={2*pjf} $ 2 fins: same

* output stage, ckb loads drive_n as ck loads drive_p
Nout_p_n ck drive_p vss vss nmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: 8 ps edges at ss into 2 fF and wire
Nout_p_p ck drive_p vdd vdd pmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: same
Nout_n_n ckb drive_n vss vss nmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: same
Nout_n_p ckb drive_n vdd vdd pmos_lvt l=20n nfin=8 adej={8*ajf} asej={8*ajf} pdej={8*pjf} psej={8*pjf} $ 8 fins: same

* wire load
Cw_bias bias vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_gate_p gate_p vss {0.15f*wire}
Cw_gate_n gate_n vss {0.15f*wire}
Cw_slice_p slice_p vss {0.15f*wire}
Cw_slice_n slice_n vss {0.15f*wire}
Cw_drive_p drive_p vss {0.15f*wire}
Cw_drive_n drive_n vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
.ends clk_rx
