* rx_common.inc: the coil-fed receiver at VIN {vdd} with loads il1 and il2
.include $ROOT/bench/rx_dut.inc

* trtol 7 with the controller's XSPICE devices
* ngspice lowers trtol from 7 to 1 for the whole circuit when A devices are
* present; xtrtol keeps 7, which saved a fifth of the time of the coil-fed
* decks with the same figures. The decks without the coil (thresholds, iq)
* and the short fpclamp keep trtol 1: with 7, ngspice's transient fallback
* for the operating point failed in two threshold samples at slow_cold.
.control
set xtrtol=7
.endc

Xlink acl vdc2 link vin={vdd} cref={alnor_cref} ph={alnor_ph} i0={alnor_i0*vdd}
Vic acl ac 0
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k
Vil1 vdc1 nl1 0
RL1 nl1 0 {3.0/il1}
Vil2 vdc2 nl2 0
RL2 nl2 0 {1.2/il2}
