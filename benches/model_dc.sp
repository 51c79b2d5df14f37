* ==== model_dc.sp: each bit's current and conductance, the loads ====
* ---------------------------------------------------------------------------------------------------------------------
* The model bench (measure/model_bench.py) writes this deck into its run folder with the model header and the cells
* ($SIGNOFF_NETLIST). Bit k alone is steered to IOP, which is held at 0 and at 0.2 V; every other bit runs into ION,
* held mid-swing. The switch gates sit at the latch's rails.

* ---- Supplies and reference -----------------------------------------------------------------------------------------
VDD   vdd   0  {vdd}
IREF  iref  0  16u
RREF  iref  0  10meg

* ---- Bias and array -------------------------------------------------------------------------------------------------
XBIAS   vdd 0 iref vbp vbc  paidac_bias
XARRAY  vdd 0 vbp vbc swp0 swp1 swp2 swp3 swp4 swp5 swp6 swn0 swn1 swn2 swn3 swn4 swn5 swn6 iop ion  paidac_array
VIOP    iop  0  0
VION    ion  0  0.1

* ---- Switch gates ---------------------------------------------------------------------------------------------------
.param on0=0 on1=0 on2=0 on3=0 on4=0 on5=0 on6=0
VSWP0  swp0  0  {vdd * (1 - on0)}
VSWN0  swn0  0  {vdd * on0}
VSWP1  swp1  0  {vdd * (1 - on1)}
VSWN1  swn1  0  {vdd * on1}
VSWP2  swp2  0  {vdd * (1 - on2)}
VSWN2  swn2  0  {vdd * on2}
VSWP3  swp3  0  {vdd * (1 - on3)}
VSWN3  swn3  0  {vdd * on3}
VSWP4  swp4  0  {vdd * (1 - on4)}
VSWN4  swn4  0  {vdd * on4}
VSWP5  swp5  0  {vdd * (1 - on5)}
VSWN5  swn5  0  {vdd * on5}
VSWP6  swp6  0  {vdd * (1 - on6)}
VSWN6  swn6  0  {vdd * on6}

* ---- Loads ----------------------------------------------------------------------------------------------------------
* full-scale current into each load
XLOAD  loadp loadn 0  paidac_load
ILOADP 0  loadp  508u
ILOADN 0  loadn  254u

* ---- Analysis -------------------------------------------------------------------------------------------------------
* model_dc.txt: the two load voltages; then IOP's current at 0 V and its fall per volt up to 0.2 V, with no bit
* steered to it (the switches' junctions alone) and with each bit alone
.control
op
let load_p = v(loadp)
let load_n = v(loadn)
echo "load_p_v $&load_p" >> model_dc.txt
echo "load_n_v $&load_n" >> model_dc.txt

dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "none $&low $&slope" >> model_dc.txt

alterparam on0=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 0 $&low $&slope" >> model_dc.txt

alterparam on0=0
alterparam on1=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 1 $&low $&slope" >> model_dc.txt

alterparam on1=0
alterparam on2=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 2 $&low $&slope" >> model_dc.txt

alterparam on2=0
alterparam on3=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 3 $&low $&slope" >> model_dc.txt

alterparam on3=0
alterparam on4=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 4 $&low $&slope" >> model_dc.txt

alterparam on4=0
alterparam on5=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 5 $&low $&slope" >> model_dc.txt

alterparam on5=0
alterparam on6=1
reset
dc VIOP 0 0.2 0.2
let low = i(viop)[0]
let slope = (i(viop)[0] - i(viop)[1]) / 0.2
echo "bit 6 $&low $&slope" >> model_dc.txt
.endc
.end
