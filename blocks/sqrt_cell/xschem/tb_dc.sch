v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC transfer bench of sqrt_cell (CACE template: CACE\{...\} are filled per condition).
Ix2 is held at the design level, Ix1 steps over the ratio grid, the bias (Ix1+Ix2)/4 is
fed into iz and VIZ holds iz; Iz = -i(VIZ). mc_runs > 1 with a *_mm corner gives a
mismatch Monte Carlo: setseed once (each process its own fixed seed, no .option seed,
which would re-seed at every reset and repeat one sample), each reset draws a new sample.
Output: CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data, written by its literal path (ngspice
lower-cases the value of set), one line per point, no header (CACE reads every token as
a number): run ratio ix1 ix2 iz iz_ideal iz_lo, the columns named by bench(dc,columns).
echo prints 6 digits (%G), too few to tell 200 samples apart: iz is Iz rounded to 6 digits
and iz_lo the rest, Iz = iz + iz_lo to ~12 digits.} -420 -400 0 0 0.3 0.3 {}
C {sqrt_cell.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l1 sig_type=std_logic lab=ix1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l2 sig_type=std_logic lab=ix2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l3 sig_type=std_logic lab=iz}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 70 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VDD value=CACE\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l7 lab=0}
C {devices/isource.sym} -200 0 0 0 {name=I1 value=5u}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=ix1}
C {devices/isource.sym} -100 0 0 0 {name=I2 value=CACE\{ix2\}}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l11 sig_type=std_logic lab=ix2}
C {devices/isource.sym} 400 0 0 0 {name=IB value=2u}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=iz}
C {devices/vsource.sym} 500 0 0 0 {name=VIZ value=CACE\{viz\}}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l14 sig_type=std_logic lab=iz}
C {devices/gnd.sym} 500 30 0 0 {name=l15 lab=0}
C {devices/code_shown.sym} -420 150 0 0 {name=bench only_toplevel=false
value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.control
set num_threads=1
setseed CACE\{seed\}
let run = 0
repeat CACE\{mc_runs\}
  reset
  foreach r CACE\{ratios\}
    let ax1 = $r * CACE\{ix2\}
    let ab = (ax1 + CACE\{ix2\}) / 4
    alter I1 dc = ax1
    alter IB dc = ab
    op
    let az = -i(VIZ)
    let azid = 0.5 * sqrt(ax1 * CACE\{ix2\})
    let azu = 10^(floor(log10(abs(az))) - 5)
    let azh = floor(az / azu + 0.5) * azu
    let azl = az - azh
    echo \\"$&run $r $&ax1 CACE\{ix2\} $&azh $&azid $&azl\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    destroy all
  end
  let run = run + 1
end
.endc
"}
