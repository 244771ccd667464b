* ---------------------------------------------------------------------------
* model_core_cut.spice  flattened qvco_core for the gate cut
* ---------------------------------------------------------------------------
* The I main pair is drawn as two units and the Q oscillator's XXQ.MCD is
* listed source first. The bias cell ahead of the core reuses tank node
* names and must come through unchanged.

.subckt qvco_bias iref vtail vpg ip in vdd vss
XMB1 vtail vtail vdd vdd sg13_lv_pmos w=10u l=0.5u
XMB2 ip in vss vss sg13_lv_nmos w=1u l=0.13u
.ends qvco_bias

.subckt qvco_core ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss
XMEP en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMEN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* I oscillator
XXI.MT1 xi.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXI.MT2 xi.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXI.MT3 xi.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXI.MT4 xi.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXI.MPA ip xi.gpp xi.t vdd sg13_lv_pmos w=15u l=0.13u ng=6
XXI.MPB in xi.gpn xi.t vdd sg13_lv_pmos w=15u l=0.13u ng=6
XXI.MNA1 ip in vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XXI.MNA2 ip in vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XXI.MNB in ip vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XXI.MCA ip xi.gcnp vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XXI.MCB in xi.gcnn vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XXI.MCC ip xi.gcpp xi.t vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
XXI.MCD in xi.gcpn xi.t vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
XXI.XCPP in xi.gpp cap_cmim w=17u l=17u
XXI.XRPP xi.gpp vpg vss rppd w=0.5u l=7.5u b=0
XXI.XCVP ip xi.gvp cap_cmim w=28u l=28u
XXI.MVP vtune xi.gvp vtune vtune sg13_lv_pmos w=40u l=0.5u ng=40
XXI.XB0.MS xi.xb0.sp xi.xb0.on xi.xb0.sn vss sg13_lv_nmos w=20u l=0.13u ng=8
XXI.MHP ip xi.en_b vss vss sg13_lv_nmos w=1u l=0.13u

* Q oscillator
XXQ.MT1 xq.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXQ.MT2 xq.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXQ.MT3 xq.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXQ.MT4 xq.t vtail vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
XXQ.MPA qp xq.gpp xq.t vdd sg13_lv_pmos w=15u l=0.13u ng=6
XXQ.MPB qn xq.gpn xq.t vdd sg13_lv_pmos w=15u l=0.13u ng=6
XXQ.MNA qp qn vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XXQ.MNB qn qp vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XXQ.MCA qp xq.gcnp vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XXQ.MCB qn xq.gcnn vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XXQ.MCC qp xq.gcpp xq.t vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
XXQ.MCD xq.t xq.gcpn qn vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
XXQ.MVP vtune xq.gvp vtune vtune sg13_lv_pmos w=40u l=0.5u ng=40
XXQ.XB0.MS xq.xb0.sp xq.xb0.on xq.xb0.sn vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends qvco_core
