mismatch of 200 unit cells with each of the kit's mismatch constants alone, schematic at tt
.lib cornerMOShv.lib mos_tt_mismatch
.include unit_cell.spice

* The four constants are set to 0 or back to the kit's value by alterparam in the runs below. These
* sources read the kit's values on the first run, before anything is changed.
vread_delvto read_delvto 0 {sg13g2_hv_pmos_delvto_mm}
vread_factuo read_factuo 0 {sg13g2_hv_pmos_factuo_mm}
vread_dw read_dw 0 {sg13g2_hv_pmos_dw_mm}
vread_dl read_dl 0 {sg13g2_hv_pmos_dl_mm}

* VDDA, the LSB current and the drain voltage are fixed values of designs/dac8.toml ([sizing] vdd and
* vd_sw, [dac] i_lsb_ua).
vdda vdda 0 3.3

* NOMINAL REFERENCE
* VB and VCAS of the array are taken from this reference of the deck's own, on a run with all four
* constants at 0. It is the stand-in bias of the sizing code: one unit in diode connection and an
* sg13_hv_pmos diode (w 0.5 u, l 4 u), both at the LSB current of 4 uA.
iref bref 0 4u
xref bref bref casref vdda unit_cell
xcas casref casref vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
icas casref 0 4u

* ARRAY
* 20 groups of 10 units, every drain on its own zero-volt source at the switch node of a unary
* channel at tt (vd_sw, 1.58 V). The kit draws its mismatch for every sg13_hv_pmos instance, so the
* 200 units are independent samples. The gate voltages are placeholders until the reference has run.
.param bias_vb=2.0
.param bias_vcas=1.2
vb vb 0 {bias_vb}
vcas vcas 0 {bias_vcas}
vd drain 0 1.58

.subckt ten_units vb vcas vdda drain
x0 d0 vb vcas vdda unit_cell
v0 d0 drain 0
x1 d1 vb vcas vdda unit_cell
v1 d1 drain 0
x2 d2 vb vcas vdda unit_cell
v2 d2 drain 0
x3 d3 vb vcas vdda unit_cell
v3 d3 drain 0
x4 d4 vb vcas vdda unit_cell
v4 d4 drain 0
x5 d5 vb vcas vdda unit_cell
v5 d5 drain 0
x6 d6 vb vcas vdda unit_cell
v6 d6 drain 0
x7 d7 vb vcas vdda unit_cell
v7 d7 drain 0
x8 d8 vb vcas vdda unit_cell
v8 d8 drain 0
x9 d9 vb vcas vdda unit_cell
v9 d9 drain 0
.ends ten_units

xg0 vb vcas vdda drain ten_units
xg1 vb vcas vdda drain ten_units
xg2 vb vcas vdda drain ten_units
xg3 vb vcas vdda drain ten_units
xg4 vb vcas vdda drain ten_units
xg5 vb vcas vdda drain ten_units
xg6 vb vcas vdda drain ten_units
xg7 vb vcas vdda drain ten_units
xg8 vb vcas vdda drain ten_units
xg9 vb vcas vdda drain ten_units
xg10 vb vcas vdda drain ten_units
xg11 vb vcas vdda drain ten_units
xg12 vb vcas vdda drain ten_units
xg13 vb vcas vdda drain ten_units
xg14 vb vcas vdda drain ten_units
xg15 vb vcas vdda drain ten_units
xg16 vb vcas vdda drain ten_units
xg17 vb vcas vdda drain ten_units
xg18 vb vcas vdda drain ten_units
xg19 vb vcas vdda drain ten_units

* abstol stays at its default, because at 1e-15 the operating point after alterparam and reset fails
* every stepping method and ends on a transient op.
.options reltol=1e-6 gmin=1e-15
.control
* KIT CONSTANTS
* Kept in the const plot, which every later run can read.
op
setplot const
let kit_delvto = op1.v(read_delvto)
let kit_factuo = op1.v(read_factuo)
let kit_dw = op1.v(read_dw)
let kit_dl = op1.v(read_dl)
setplot op1
print kit_delvto kit_factuo kit_dw kit_dl

* REFERENCE WITHOUT MISMATCH
foreach name delvto factuo dw dl
  alterparam sg13g2_hv_pmos_{$name}_mm = 0
end
reset
op
let vb_nominal = v(bref)
let vcas_nominal = v(casref)
print vb_nominal vcas_nominal
alterparam bias_vb = $&vb_nominal
alterparam bias_vcas = $&vcas_nominal

* RUNS
* none: all four constants at 0, so the 200 currents must be equal, or the override did not take.
* delvto, factuo, dw, dl: that constant alone at the kit's value, the others at 0.
foreach run none delvto factuo dw dl
  foreach name delvto factuo dw dl
    strcmp other $run $name
    let value = kit_{$name}
    if $other ne 0
      let value = 0
    end
    alterparam sg13g2_hv_pmos_{$name}_mm = $&value
  end
  setseed 1
  reset
  op

  let currents = vector(200)
  let index = 0
  foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    foreach unit 0 1 2 3 4 5 6 7 8 9
      let currents[index] = v.xg{$group}.v{$unit}#branch
      let index = index + 1
    end
  end
  let mean_{$run} = mean(currents)
  let spread_{$run} = (vecmax(currents) - vecmin(currents)) / mean(currents)
  * stddev divides by n - 1
  let sigma_{$run} = stddev(currents) / mean(currents)
  print mean_{$run} spread_{$run} sigma_{$run}
end
.endc
.end
