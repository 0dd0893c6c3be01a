vco_buf ac and transient bench
vdd vdd 0 {vdd}

* running, antiphase drive through 100 ohm
vsp sp 0 dc 1.35 ac 1 sin(1.35 0.3 800meg 0 0 0)
rsp sp gp 100
vsn sn 0 dc 1.35 ac 1 180 sin(1.35 0.3 800meg 0 0 180)
rsn sn gn 100
ib 0 ibias 20u
cp lop 0 200f
cn lon 0 200f
x1 vdd 0 gp gn lop lon ibias vco_buf

* off, own supply and no bias current, as with en low
vddo vddo 0 {vdd}
vgo go 0 1.35
cpo lop_o 0 200f
cno lon_o 0 200f
xo vddo 0 go go lop_o lon_o ibias_o vco_buf

.control
set num_threads=1
op
let buf_off_ua = -i(vddo)*1e6
echo "buf_off_ua = $&buf_off_ua"
ac lin 1 800meg 800meg
let yin = (v(sp)-v(gp))/100/v(gp)
let cin_ff = imag(yin)/(2*pi*800e6)*1e15
echo "cin_ff = $&cin_ff"
tran 5p 30n 0 5p
meas tran gp_max max v(gp) from=20n to=30n
meas tran gp_min min v(gp) from=20n to=30n
meas tran lop_max max v(lop) from=20n to=30n
meas tran lop_min min v(lop) from=20n to=30n
meas tran lon_min min v(lon) from=20n to=30n
meas tran lop_avg avg v(lop) from=20n to=30n
meas tran idd_avg avg i(vdd) from=20n to=30n
let buf_gain = (lop_max-lop_min)/(gp_max-gp_min)
let buf_idd_ma = -idd_avg*1e3
let buf_out_dc_v = lop_avg
let buf_out_min_v = min(lop_min, lon_min)
echo "buf_gain = $&buf_gain"
echo "buf_idd_ma = $&buf_idd_ma"
echo "buf_out_dc_v = $&buf_out_dc_v"
echo "buf_out_min_v = $&buf_out_min_v"
.endc
.end
