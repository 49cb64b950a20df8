* rx_run.inc - the steady-state run of the function, pce and rails decks:
* 1.3 us to settle from the .ic targets, then 13 carrier periods (0.96 us)
* that bench/rxmeas.py measures (RX_FROM, RX_PERIODS); only the vectors it
* needs are saved.
.control
set num_threads=1
save v(vdc1) v(vdc2) v(ac) i(vic) i(vil1) i(vil2) v(xdut.rstn)
tran 0.1n 2.3u 0 0.5n
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let ac = v(ac)
let icoil = i(vic)
let il1 = i(vil1)
let il2 = i(vil2)
let rstn = v(xdut.rstn)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2 ac icoil il1 il2 rstn
.endc
