v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Independent cross-check bench of sqrt_cell (flow/crosscheck.tcl; CACE\{...\} are filled per run).
A different construction from tb_dc.sch: one .dc sweep of I1 over a dense linear grid (both ends
0.25 and 4 x Ix2 included), no bias source: VIZ holds iz at CACE\{viz\} and takes the whole pin
current -i(VIZ) = (Ix1+Ix2)/4 + Iz; the bias is subtracted and the error computed in Tcl from the
sweep values. The sweep and -i(VIZ) go out with wrdata (full precision) to a relative,
lower-case file in the run folder (ngspice runs there, with the kit's spinit as .spiceinit).
Monte Carlo: the same deck on a *_mm corner, setseed once, each reset a new mismatch draw,
CACE\{samples\} sweeps appended to the same file.} -420 -420 0 0 0.3 0.3 {}
T {rail vdd} -280 -180 0 0 0.2 0.2 {}
T {Ix1 (swept by .dc)} 50 -120 0 0 0.2 0.2 {}
T {Ix2} -90 -120 0 0 0.2 0.2 {}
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
C {devices/isource.sym} 40 -100 0 0 {name=I1 value=CACE\{ix2\}}
C {devices/isource.sym} -100 -100 0 0 {name=I2 value=CACE\{ix2\}}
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
  dc I1 CACE\{ix1_start\} CACE\{ix1_stop\} CACE\{ix1_step\}
  let iout = -i(VIZ)
  wrdata CACE\{datafile\} iout
  destroy all
end
.endc
"}
