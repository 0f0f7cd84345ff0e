v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC transfer bench of sqrt_cell: the template that CACE (cace/sky130A.yaml) and the fallback
runner (flow/bench.tcl) both fill, unchanged. Placeholders are filled per run: CACE gives one
corner, one temperature and one supply a run; the fallback gives one corner a run and the lists
of temperatures and supplies, which the loops below step inside one ngspice process (models
loaded once a corner). The cell comes in as a netlist (DUT_path): the schematic's, or an
extracted one after layout. Ix2 steps over its range (the integrator's Io1), Ix1 over its grid
(the output device's current), the bias (Ix1+Ix2)/4 is fed into iz and VIZ holds iz:
Iz = -i(VIZ). mc_runs > 1 with a *_mm corner gives a mismatch Monte Carlo: setseed once (each
process its own fixed seed; .option seed would re-seed at every reset and repeat one sample),
each reset draws a new sample. One line a point, no header (CACE reads every token as a number),
the columns of bench(dc,columns) in block.tcl: run tc vd vz ratio ix1 ix2 iz iz_ideal iz_lo err
idd vix1 vix2. echo prints 6 digits (%G): iz is Iz rounded to 6 digits and iz_lo the rest
(Iz = iz + iz_lo to ~12 digits); err is the error, a fraction (6 digits; CACE holds it against
limits in %, which it scales by 1/100); idd the cell's own supply current (what VDD gives less
the three bench sources it feeds); vix1, vix2 the input pins' voltages.
VDD's and VIZ's values are set by the supply and the iz-voltage (compliance) loops.} -420 -470 0 0 0.3 0.3 {}
C {sqrt_cell.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l1 sig_type=std_logic lab=ix1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l2 sig_type=std_logic lab=ix2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l3 sig_type=std_logic lab=iz}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 70 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VDD value=3.3}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l7 lab=0}
C {devices/isource.sym} -200 0 0 0 {name=I1 value=5u}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=ix1}
C {devices/isource.sym} -100 0 0 0 {name=I2 value=2u}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l11 sig_type=std_logic lab=ix2}
C {devices/isource.sym} 400 0 0 0 {name=IB value=2u}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=iz}
C {devices/vsource.sym} 500 0 0 0 {name=VIZ value=1.5}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l14 sig_type=std_logic lab=iz}
C {devices/gnd.sym} 500 30 0 0 {name=l15 lab=0}
C {devices/code_shown.sym} -420 150 0 0 {name=bench only_toplevel=false
value="
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.control
set num_threads=1
setseed CACE\{seed\}
let run = 0
repeat CACE\{mc_runs\}
  reset
  foreach tc CACE\{temperature\}
    option temp = $tc
    foreach vd CACE\{vdd\}
      alter VDD dc = $vd
      foreach vz CACE\{viz\}
        alter VIZ dc = $vz
        foreach i2 CACE\{ix2\}
          alter I2 dc = $i2
          foreach i1 CACE\{ix1\}
            let ab = ($i1 + $i2) / 4
            alter I1 dc = $i1
            alter IB dc = ab
            op
            let az = -i(VIZ)
            let azid = 0.5 * sqrt($i1 * $i2)
            let azu = 10^(floor(log10(abs(az))) - 5)
            let azh = floor(az / azu + 0.5) * azu
            let azl = az - azh
            let aerr = az / azid - 1
            let arat = $i1 / $i2
            let aidd = -i(VDD) - $i1 - $i2 - ab
            let av1 = v(ix1)
            let av2 = v(ix2)
            echo \\"$&run $tc $vd $vz $&arat $i1 $i2 $&azh $&azid $&azl $&aerr $&aidd $&av1 $&av2\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
            destroy all
          end
        end
      end
    end
  end
  let run = run + 1
end
.endc
"}
