* rx_common.inc - the coil-fed receiver of the function, pce, rails and
* recovery decks (included after their .param il1 il2 lines): the coil at
* VIN = {vdd} with the corner's C_RX, a 0 V source for the coil current,
* TM = 00 through 10 kohm pull-downs, and load resistors sized for il1 and
* il2 at the rails' targets, each behind a 0 V source for its current.
.include $ROOT/bench/rx_dut.inc
Xlink acl vdc2 link vin={vdd} crx={alnor_crx}
Vic acl ac 0
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k
Vil1 vdc1 nl1 0
RL1 nl1 0 {3.0/il1}
Vil2 vdc2 nl2 0
RL2 nl2 0 {1.2/il2}
