v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Independent cross-check bench of sqrt_cell (flow/crosscheck.tcl; CACE\{...\} are filled per run).
A different construction from tb_dc.sch: per Ix2 of the outer list CACE\{ix2\} (I2 altered), one .dc
sweep of I1 over a dense linear grid (both ends 0.39 and 3.61 uA included), no bias source: VIZ
holds iz at CACE\{viz\} and takes the whole pin current -i(VIZ) = (Ix1+Ix2)/4 + Iz; the bias is
subtracted and the error computed in Tcl from the sweep values. Each sweep goes out with wrdata
(full precision, appended) to a relative, lower-case file in the run folder (ngspice runs there,
with the kit's spinit as .spiceinit), one row a point: Ix1 (the sweep), -i(VIZ), Ix2 (the outer
value, so the reader knows it), i(VDD) (I1 and I2 hang from vdd: the cell's own supply current
is -i(VDD) - Ix1 - Ix2, in Tcl), v(ix1), v(ix2).
Monte Carlo: the same deck on a *_mm corner, setseed once, each reset a new mismatch draw,
CACE\{samples\} draws x the outer list appended to the same file.} -420 -470 0 0 0.3 0.3 {}
T {rail vdd} -280 -180 0 0 0.2 0.2 {}
T {Ix1 (swept by .dc)} 50 -120 0 0 0.2 0.2 {}
T {Ix2 (outer list, altered)} -90 -120 0 0 0.2 0.2 {}
T {VIZ holds iz; no bias source:
-i(VIZ) = (Ix1+Ix2)/4 + Iz} 420 10 0 0 0.2 0.2 {}
N -300 -160 200 -160 {lab=vdd}
N -300 -160 -300 -30 {lab=vdd}
N 40 -160 40 -130 {lab=vdd}
N -100 -160 -100 -130 {lab=vdd}
N 200 -160 200 -70 {lab=vdd}
N 40 -70 40 -20 {lab=ix1}
N 40 -20 120 -20 {lab=ix1}
N -100 -70 -100 20 {lab=ix2}
N -100 20 120 20 {lab=ix2}
N 280 0 400 0 {lab=iz}
N 200 70 200 100 {lab=0}
C {sqrt_cell.sym} 200 0 0 0 {name=x1}
C {devices/vsource.sym} -300 0 0 0 {name=VDD value=CACE\{vdd\}}
C {devices/gnd.sym} -300 30 0 0 {name=l1 lab=0}
C {devices/isource.sym} 40 -100 0 0 {name=I1 value=1u}
C {devices/isource.sym} -100 -100 0 0 {name=I2 value=2u}
C {devices/vsource.sym} 400 30 0 0 {name=VIZ value=CACE\{viz\}}
C {devices/gnd.sym} 400 60 0 0 {name=l2 lab=0}
C {devices/gnd.sym} 200 100 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l5 sig_type=std_logic lab=ix1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l6 sig_type=std_logic lab=ix2}
C {devices/lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=iz}
C {devices/code_shown.sym} -420 160 0 0 {name=xcheck only_toplevel=false
value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.control
set num_threads=1
set wr_singlescale
set appendwrite
setseed CACE\{seed\}
repeat CACE\{samples\}
  reset
  foreach ox CACE\{ix2\}
    alter I2 dc = $ox
    dc I1 CACE\{sweep_start\} CACE\{sweep_stop\} CACE\{sweep_step\}
    let iout = -i(VIZ)
    let outer = 0 * iout + $ox
    let ivdd = i(VDD)
    let vx1 = v(ix1)
    let vx2 = v(ix2)
    wrdata CACE\{datafile\} iout outer ivdd vx1 vx2
    destroy all
  end
end
.endc
"}
