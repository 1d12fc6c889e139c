* kumrel_ota low-frequency differential gain at the balance point, INN at 1.2 V

* PARAMETERS
.param vreference = 1.2
.param rinput = 1k
.param load_drop = 0.5

* FORCE
VSUPPLY vin 0 {vdd}
IBIAS vin ibias {ibias}
VREFERENCE reference 0 {vreference}
RREFERENCE reference inn {rinput}
* INP is moved to the balance point before the AC run
VSIGNAL signal 0 {vreference} ac 1
RSIGNAL signal inp {rinput}
* The buffer's pair sources sit about 0.5 V under OBAL
BLOAD load_source 0 V = v(obal) - {load_drop}

* DUT
XDUT vin 0 inp inn out obal ibias vbn kumrel_ota

* Load: the buffer's input pair, W 8 on OUT and W 2 on OBAL
XLOADOUT vin out load_source 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XLOADBAL vin obal load_source 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAVE
.save v(out) v(obal) v(inp)

.control
* balance: INP where OUT meets OBAL
dc VSIGNAL 1.15 1.25 0.1m
let balance = v(out) - v(obal)
meas dc inp_level find v(inp) when balance=0 cross=1
let balance_mv = (inp_level - 1.2) * 1e3
set inp_dc = "$&inp_level"
echo inp_balance_mv = $&balance_mv

alter VSIGNAL dc = $inp_dc
op
let obal_level = v(obal)
echo obal_v = $&obal_level
ac dec 10 10 1e4
meas ac gain_100 find vdb(out) at=100
echo gain_db = $&gain_100
.endc
.end
