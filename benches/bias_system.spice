* bias_system: the bias blocks of one VCO, loaded by four delay cells held still

.subckt bias_system vint vprop vbp vbn_int vbn_prop vref vbias vddr vddi vddp vddl vss

* BIAS BLOCKS, EACH ON ITS OWN SUPPLY PIN
xrep vbp vbn_int vbn_prop vref vbias vddr vss vco_replica_bias
xci vint vref vbias vbn_int vddi vss vco_control
xcp vprop vref vbias vbn_prop vddp vss vco_control

* LOADS
* The four cells of the ring put their vbp gates and eight tail halves on the
* lines. Two sit with each input state, so that half the loads see either
* output level, as in the running ring.
xl1 vddl vss a1 b1 vbp vbn_int vbn_prop vddl vss vco_delay_cell
xl2 vddl vss a2 b2 vbp vbn_int vbn_prop vddl vss vco_delay_cell
xl3 vss vddl a3 b3 vbp vbn_int vbn_prop vddl vss vco_delay_cell
xl4 vss vddl a4 b4 vbp vbn_int vbn_prop vddl vss vco_delay_cell

.ends bias_system
