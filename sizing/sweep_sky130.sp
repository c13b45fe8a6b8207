SKY130 gm/ID sweep

* Kit, corner, temperature and bias, written by sizing/run_sweep.sh
.include corner.spice

* Finger form of the drawn rfmos: 2 um x 0.15 um, one finger a unit, m = finger count
* Each finger carries the junction area and perimeter that the kit's schematic
* symbol gives a single finger, 0.29 um of diffusion on each side.
.param width=2 length=0.15 diffusion=0.29
.param area={width*diffusion} perimeter={2*(width+diffusion)}

* Bias
* The drain and bulk voltages come from corner.spice, so that each device of
* the core is swept at its own VDS and VSB. The bulk sits VSB under the source.
vgate g 0 dc 0.2
vdrain d 0 dc {sweep_vds}
vbulk b 0 dc {-sweep_vsb}

* One device for each size, all on the same gate and drain
xf8 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=8
xf16 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=16
xf24 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=24
xf32 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=32
xf40 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=40
xf48 d g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1 m=48

.control
set num_threads=1
set sizes = ( 8 16 24 32 40 48 )
let vds = @vdrain[dc]
let vsb = -@vbulk[dc]
let vgs_stop = 1.8 + 0.001

* Table header
echo "# SKY130 nfet_01v8, 2 um x 0.15 um fingers" > sweep.txt
echo "# written by sizing/sweep_sky130.sp; capacitances positive, overlap and junction apart" >> sweep.txt
echo "fingers vgs vds id gm gds gmb cgg cgs cgd cgb cgs_ov cgd_ov cjd cjs width length ad vsb" >> sweep.txt

* Sweep VGS in 25 mV steps
* BSIM4 reports its intrinsic transcapacitances with the Maxwell sign, so the
* gate-source, gate-drain and gate-bulk terms are negated.
let vgs = 0.2
while vgs < vgs_stop
  alter vgate dc = $&vgs
  op
  foreach size $sizes
    let device_id = @m.xf{$size}.msky130_fd_pr__nfet_01v8[id]
    let device_gm = @m.xf{$size}.msky130_fd_pr__nfet_01v8[gm]
    let device_gds = @m.xf{$size}.msky130_fd_pr__nfet_01v8[gds]
    let device_gmb = @m.xf{$size}.msky130_fd_pr__nfet_01v8[gmbs]
    let device_cgg = @m.xf{$size}.msky130_fd_pr__nfet_01v8[cgg]
    let device_cgs = -@m.xf{$size}.msky130_fd_pr__nfet_01v8[cgs]
    let device_cgd = -@m.xf{$size}.msky130_fd_pr__nfet_01v8[cgd]
    let device_cgb = -@m.xf{$size}.msky130_fd_pr__nfet_01v8[cgb]
    let device_cgso = @m.xf{$size}.msky130_fd_pr__nfet_01v8[cgso]
    let device_cgdo = @m.xf{$size}.msky130_fd_pr__nfet_01v8[cgdo]
    let device_cjd = @m.xf{$size}.msky130_fd_pr__nfet_01v8[capbd]
    let device_cjs = @m.xf{$size}.msky130_fd_pr__nfet_01v8[capbs]
    let device_width = $size * @m.xf{$size}.msky130_fd_pr__nfet_01v8[w]
    let device_length = @m.xf{$size}.msky130_fd_pr__nfet_01v8[l]
    let device_ad = $size * @m.xf{$size}.msky130_fd_pr__nfet_01v8[ad]
    echo "$size $&vgs $&vds $&device_id $&device_gm $&device_gds $&device_gmb $&device_cgg $&device_cgs $&device_cgd $&device_cgb $&device_cgso $&device_cgdo $&device_cjd $&device_cjs $&device_width $&device_length $&device_ad $&vsb" >> sweep.txt
  end
  echo "sweep: sky130 vgs $&vgs done"
  destroy
  let vgs = vgs + 0.025
end

* Kit figures at single biases, for the comparison of the fitted constants
echo "# SKY130 kit figures at single biases, written by sizing/sweep_sky130.sp" > kit.txt

* Gate capacitance in strong inversion at VDS = 0
alter vgate dc = 1.8
alter vdrain dc = 0
op
let width = 24 * @m.xf24.msky130_fd_pr__nfet_01v8[w]
let length = @m.xf24.msky130_fd_pr__nfet_01v8[l]
let cox = @m.xf24.msky130_fd_pr__nfet_01v8[cgg] / (width * length)
echo "cox $&cox" >> kit.txt
destroy

* Junction capacitance with the gate off
alter vgate dc = 0
alter vdrain dc = 0.9
op
let cj = @m.xf24.msky130_fd_pr__nfet_01v8[capbd] / (24 * @m.xf24.msky130_fd_pr__nfet_01v8[ad])
echo "cj $&cj" >> kit.txt
destroy

* Overlap capacitance of the model card
* The binned card for 2 um x 0.15 um is number 32 of nshort_model.
let cov = @xf24:nshort_model.32[cgdo]
echo "cov $&cov" >> kit.txt

* Weak inversion
alter vgate dc = 0.2
op
let gm_id_max = @m.xf24.msky130_fd_pr__nfet_01v8[gm] / @m.xf24.msky130_fd_pr__nfet_01v8[id]
echo "gm_id_max $&gm_id_max" >> kit.txt
destroy

* Middle of the design range, gm/ID near 10 /V
alter vgate dc = 0.84
op
let n = 1 + @m.xf24.msky130_fd_pr__nfet_01v8[gmbs] / @m.xf24.msky130_fd_pr__nfet_01v8[gm]
let va = @m.xf24.msky130_fd_pr__nfet_01v8[id] / @m.xf24.msky130_fd_pr__nfet_01v8[gds]
echo "n $&n" >> kit.txt
echo "va $&va" >> kit.txt
destroy
echo "sweep: sky130 kit figures done"
.endc
.end
