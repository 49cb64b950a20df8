* rx_save.inc: the vectors that rxmeas.py's activity figures need
.control
let ac = v(ac)
let vdc1 = v(vdc1)
let vdc2 = v(vdc2)
let isn = -v(xdut.xcore.xsn.sns)/0.01
let isp = (v(xdut.xcore.xsp.sp_drain) - v(vdc1))/0.01
let vmax = v(xdut.vmax)
let plate4 = v(xdut.xcore.xan.p4)
let plate3 = v(xdut.xcore.xan.p3)
let plate2 = v(xdut.xcore.xan.p2)
let plate1 = v(xdut.xcore.xan.p1)
let plate0 = v(xdut.xcore.xan.p0)
let hold4 = v(xdut.hold4)
let hold3 = v(xdut.hold3)
let hold2 = v(xdut.hold2)
let hold1 = v(xdut.hold1)
let hold0 = v(xdut.hold0)
let rstn = v(xdut.rstn)
set wr_singlescale
set wr_vecnames
.endc
