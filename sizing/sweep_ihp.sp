SG13G2 gm/ID sweep

* Kit, corner, temperature and bias, written by sizing/run_sweep.sh
.include corner.spice

* Finger form: 4 um x 0.13 um fingers, ng = finger count, w the total width
* The kit's subcircuit works out the shared junction areas from ng.
.param finger=4u length=0.13u

* Bias
* The drain and bulk voltages come from corner.spice, so that each device of
* the core is swept at its own VDS and VSB. The bulk sits VSB under the source.
vgate g 0 dc 0.1
vdrain d 0 dc {sweep_vds}
vbulk b 0 dc {-sweep_vsb}

* One device for each size, all on the same gate and drain
xf8 d g 0 b sg13_lv_nmos w={8*finger} l={length} ng=8
xf16 d g 0 b sg13_lv_nmos w={16*finger} l={length} ng=16
xf24 d g 0 b sg13_lv_nmos w={24*finger} l={length} ng=24
xf32 d g 0 b sg13_lv_nmos w={32*finger} l={length} ng=32
xf40 d g 0 b sg13_lv_nmos w={40*finger} l={length} ng=40
xf48 d g 0 b sg13_lv_nmos w={48*finger} l={length} ng=48

.control
set num_threads=1
set sizes = ( 8 16 24 32 40 48 )
let vds = @vdrain[dc]
let vsb = -@vbulk[dc]
let vgs_stop = 1.2 + 0.001

* Name the model that was simulated
* The PSP header line of this listing shows that the OSDI models were loaded.
op
show n.xf24.nsg13_lv_nmos : ids
destroy

* Table header
echo "# SG13G2 sg13_lv_nmos, 4 um x 0.13 um fingers" > sweep.txt
echo "# written by sizing/sweep_ihp.sp; capacitances positive, overlap and junction apart" >> sweep.txt
echo "fingers vgs vds id gm gds gmb cgg cgs cgd cgb cgs_ov cgd_ov cjd cjs width length ad vsb" >> sweep.txt

* Sweep VGS in 25 mV steps
let vgs = 0.1
while vgs < vgs_stop
  alter vgate dc = $&vgs
  op
  foreach size $sizes
    let device_id = @n.xf{$size}.nsg13_lv_nmos[ids]
    let device_gm = @n.xf{$size}.nsg13_lv_nmos[gm]
    let device_gds = @n.xf{$size}.nsg13_lv_nmos[gds]
    let device_gmb = @n.xf{$size}.nsg13_lv_nmos[gmb]
    let device_cgg = @n.xf{$size}.nsg13_lv_nmos[cgg]
    let device_cgs = @n.xf{$size}.nsg13_lv_nmos[cgs]
    let device_cgd = @n.xf{$size}.nsg13_lv_nmos[cgd]
    let device_cgb = @n.xf{$size}.nsg13_lv_nmos[cgb]
    let device_cgso = @n.xf{$size}.nsg13_lv_nmos[cgsol]
    let device_cgdo = @n.xf{$size}.nsg13_lv_nmos[cgdol]
    let device_cjd = @n.xf{$size}.nsg13_lv_nmos[cjd]
    let device_cjs = @n.xf{$size}.nsg13_lv_nmos[cjs]
    let device_width = @n.xf{$size}.nsg13_lv_nmos[w]
    let device_length = @n.xf{$size}.nsg13_lv_nmos[l]
    let device_ad = @n.xf{$size}.nsg13_lv_nmos[ad]
    echo "$size $&vgs $&vds $&device_id $&device_gm $&device_gds $&device_gmb $&device_cgg $&device_cgs $&device_cgd $&device_cgb $&device_cgso $&device_cgdo $&device_cjd $&device_cjs $&device_width $&device_length $&device_ad $&vsb" >> sweep.txt
  end
  echo "sweep: ihp vgs $&vgs done"
  destroy
  let vgs = vgs + 0.025
end

* Kit figures at single biases, for the comparison of the fitted constants
echo "# SG13G2 kit figures at single biases, written by sizing/sweep_ihp.sp" > kit.txt

* Gate capacitance in strong inversion at VDS = 0
alter vgate dc = 1.2
alter vdrain dc = 0
op
let cox = @n.xf24.nsg13_lv_nmos[cgg] / (@n.xf24.nsg13_lv_nmos[w] * @n.xf24.nsg13_lv_nmos[l])
echo "cox $&cox" >> kit.txt
destroy

* Junction capacitance with the gate off
alter vgate dc = 0
alter vdrain dc = 0.6
op
let cj = @n.xf24.nsg13_lv_nmos[cjd] / @n.xf24.nsg13_lv_nmos[ad]
echo "cj $&cj" >> kit.txt
destroy

* Weak inversion
alter vgate dc = 0.2
op
let gm_id_max = @n.xf24.nsg13_lv_nmos[gm] / @n.xf24.nsg13_lv_nmos[ids]
echo "gm_id_max $&gm_id_max" >> kit.txt
destroy

* Middle of the design range, gm/ID near 10 /V
* PSP reports its own Early voltage, which stands as the kit's VA.
alter vgate dc = 0.6
op
let cov = @n.xf24.nsg13_lv_nmos[cgdol] / @n.xf24.nsg13_lv_nmos[w]
let n = 1 + @n.xf24.nsg13_lv_nmos[gmb] / @n.xf24.nsg13_lv_nmos[gm]
let va = @n.xf24.nsg13_lv_nmos[vearly]
echo "cov $&cov" >> kit.txt
echo "n $&n" >> kit.txt
echo "va $&va" >> kit.txt
destroy
echo "sweep: ihp kit figures done"
.endc
.end
