v {xschem version=3.4.4 file_version=1.2
* Testbench of wiscell_column16: a precharge read of a stored 1 in row 15 (user guide, Schematic symbols).
* Start ngspice on its netlist in the folder that holds build/ (the repository's root after make), with
* PDK_ROOT set; tests/test_xschem.py netlists it with xschem and simulates it.
}
G {}
K {}
V {}
S {}
E {}
T {Precharge read of a stored 1 in row 15 at tt, 1.8 V. Times at 50 %, edges 40 ps:
PRE_B rises at 0.2 ns; WL15 high from 0.5 to 2.5 ns; DR_B low from 1.0 to 2.6 ns; PRE_B falls at 2.7 ns.
DOUT is sampled 50 ps before WL15 falls (2.45 ns) and must be at least 0.9 VDD.
Start ngspice in the folder that holds build/ (the repository's root after make), with PDK_ROOT set.} -1300 -440 0 0 0.3 0.3 {}
C {wiscell_column16.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -200 0 0 {name=l_wl0 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -120 -180 0 0 {name=l_wl1 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -120 -160 0 0 {name=l_wl2 sig_type=std_logic lab=WL2}
C {lab_pin.sym} -120 -140 0 0 {name=l_wl3 sig_type=std_logic lab=WL3}
C {lab_pin.sym} -120 -120 0 0 {name=l_wl4 sig_type=std_logic lab=WL4}
C {lab_pin.sym} -120 -100 0 0 {name=l_wl5 sig_type=std_logic lab=WL5}
C {lab_pin.sym} -120 -80 0 0 {name=l_wl6 sig_type=std_logic lab=WL6}
C {lab_pin.sym} -120 -60 0 0 {name=l_wl7 sig_type=std_logic lab=WL7}
C {lab_pin.sym} -120 -40 0 0 {name=l_wl8 sig_type=std_logic lab=WL8}
C {lab_pin.sym} -120 -20 0 0 {name=l_wl9 sig_type=std_logic lab=WL9}
C {lab_pin.sym} -120 0 0 0 {name=l_wl10 sig_type=std_logic lab=WL10}
C {lab_pin.sym} -120 20 0 0 {name=l_wl11 sig_type=std_logic lab=WL11}
C {lab_pin.sym} -120 40 0 0 {name=l_wl12 sig_type=std_logic lab=WL12}
C {lab_pin.sym} -120 60 0 0 {name=l_wl13 sig_type=std_logic lab=WL13}
C {lab_pin.sym} -120 80 0 0 {name=l_wl14 sig_type=std_logic lab=WL14}
C {lab_pin.sym} -120 100 0 0 {name=l_wl15 sig_type=std_logic lab=WL15}
C {lab_pin.sym} -120 120 0 0 {name=l_pre_b sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} -120 140 0 0 {name=l_eq_b sig_type=std_logic lab=EQ_B}
C {lab_pin.sym} -120 160 0 0 {name=l_dr_b sig_type=std_logic lab=DR_B}
C {lab_pin.sym} -120 180 0 0 {name=l_we sig_type=std_logic lab=WE}
C {lab_pin.sym} -120 200 0 0 {name=l_din sig_type=std_logic lab=DIN}
C {lab_pin.sym} 120 -200 0 1 {name=l_dout sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 120 -160 0 1 {name=l_bl sig_type=std_logic lab=BL}
C {lab_pin.sym} 120 -140 0 1 {name=l_blb sig_type=std_logic lab=BLB}
C {lab_pin.sym} 0 -280 3 0 {name=l_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 260 1 0 {name=l_vss sig_type=std_logic lab=VSS}
C {vsource.sym} -1300 -240 0 0 {name=Vvdd value="1.8" savecurrent=false}
C {lab_pin.sym} -1300 -270 0 1 {name=l_vvdd sig_type=std_logic lab=VDD}
C {gnd.sym} -1300 -210 0 0 {name=l_gvdd lab=0}
C {vsource.sym} -1300 -140 0 0 {name=Vpre_b value="pulse(0 1.8 0.18n 40p 40p 2.46n 20n)" savecurrent=false}
C {lab_pin.sym} -1300 -170 0 1 {name=l_vpre_b sig_type=std_logic lab=PRE_B}
C {gnd.sym} -1300 -110 0 0 {name=l_gpre_b lab=0}
C {vsource.sym} -1300 -40 0 0 {name=Vwl15 value="pulse(0 1.8 0.48n 40p 40p 1.96n 20n)" savecurrent=false}
C {lab_pin.sym} -1300 -70 0 1 {name=l_vwl15 sig_type=std_logic lab=WL15}
C {gnd.sym} -1300 -10 0 0 {name=l_gwl15 lab=0}
C {vsource.sym} -1300 60 0 0 {name=Vdr_b value="pulse(1.8 0 0.98n 40p 40p 1.56n 20n)" savecurrent=false}
C {lab_pin.sym} -1300 30 0 1 {name=l_vdr_b sig_type=std_logic lab=DR_B}
C {gnd.sym} -1300 90 0 0 {name=l_gdr_b lab=0}
C {vsource.sym} -1300 160 0 0 {name=Veq_b value="1.8" savecurrent=false}
C {lab_pin.sym} -1300 130 0 1 {name=l_veq_b sig_type=std_logic lab=EQ_B}
C {gnd.sym} -1300 190 0 0 {name=l_geq_b lab=0}
C {vsource.sym} -1300 260 0 0 {name=Vwe value="0" savecurrent=false}
C {lab_pin.sym} -1300 230 0 1 {name=l_vwe sig_type=std_logic lab=WE}
C {gnd.sym} -1300 290 0 0 {name=l_gwe lab=0}
C {vsource.sym} -1300 360 0 0 {name=Vdin value="0" savecurrent=false}
C {lab_pin.sym} -1300 330 0 1 {name=l_vdin sig_type=std_logic lab=DIN}
C {gnd.sym} -1300 390 0 0 {name=l_gdin lab=0}
C {vsource.sym} -1300 460 0 0 {name=Vvss value="0" savecurrent=false}
C {lab_pin.sym} -1300 430 0 1 {name=l_vvss sig_type=std_logic lab=VSS}
C {gnd.sym} -1300 490 0 0 {name=l_gvss lab=0}
C {vsource.sym} -960 -240 0 0 {name=Vwl0 value="0" savecurrent=false}
C {lab_pin.sym} -960 -270 0 1 {name=l_vwl0 sig_type=std_logic lab=WL0}
C {gnd.sym} -960 -210 0 0 {name=l_gwl0 lab=0}
C {vsource.sym} -960 -140 0 0 {name=Vwl1 value="0" savecurrent=false}
C {lab_pin.sym} -960 -170 0 1 {name=l_vwl1 sig_type=std_logic lab=WL1}
C {gnd.sym} -960 -110 0 0 {name=l_gwl1 lab=0}
C {vsource.sym} -960 -40 0 0 {name=Vwl2 value="0" savecurrent=false}
C {lab_pin.sym} -960 -70 0 1 {name=l_vwl2 sig_type=std_logic lab=WL2}
C {gnd.sym} -960 -10 0 0 {name=l_gwl2 lab=0}
C {vsource.sym} -960 60 0 0 {name=Vwl3 value="0" savecurrent=false}
C {lab_pin.sym} -960 30 0 1 {name=l_vwl3 sig_type=std_logic lab=WL3}
C {gnd.sym} -960 90 0 0 {name=l_gwl3 lab=0}
C {vsource.sym} -960 160 0 0 {name=Vwl4 value="0" savecurrent=false}
C {lab_pin.sym} -960 130 0 1 {name=l_vwl4 sig_type=std_logic lab=WL4}
C {gnd.sym} -960 190 0 0 {name=l_gwl4 lab=0}
C {vsource.sym} -960 260 0 0 {name=Vwl5 value="0" savecurrent=false}
C {lab_pin.sym} -960 230 0 1 {name=l_vwl5 sig_type=std_logic lab=WL5}
C {gnd.sym} -960 290 0 0 {name=l_gwl5 lab=0}
C {vsource.sym} -960 360 0 0 {name=Vwl6 value="0" savecurrent=false}
C {lab_pin.sym} -960 330 0 1 {name=l_vwl6 sig_type=std_logic lab=WL6}
C {gnd.sym} -960 390 0 0 {name=l_gwl6 lab=0}
C {vsource.sym} -960 460 0 0 {name=Vwl7 value="0" savecurrent=false}
C {lab_pin.sym} -960 430 0 1 {name=l_vwl7 sig_type=std_logic lab=WL7}
C {gnd.sym} -960 490 0 0 {name=l_gwl7 lab=0}
C {vsource.sym} -620 -240 0 0 {name=Vwl8 value="0" savecurrent=false}
C {lab_pin.sym} -620 -270 0 1 {name=l_vwl8 sig_type=std_logic lab=WL8}
C {gnd.sym} -620 -210 0 0 {name=l_gwl8 lab=0}
C {vsource.sym} -620 -140 0 0 {name=Vwl9 value="0" savecurrent=false}
C {lab_pin.sym} -620 -170 0 1 {name=l_vwl9 sig_type=std_logic lab=WL9}
C {gnd.sym} -620 -110 0 0 {name=l_gwl9 lab=0}
C {vsource.sym} -620 -40 0 0 {name=Vwl10 value="0" savecurrent=false}
C {lab_pin.sym} -620 -70 0 1 {name=l_vwl10 sig_type=std_logic lab=WL10}
C {gnd.sym} -620 -10 0 0 {name=l_gwl10 lab=0}
C {vsource.sym} -620 60 0 0 {name=Vwl11 value="0" savecurrent=false}
C {lab_pin.sym} -620 30 0 1 {name=l_vwl11 sig_type=std_logic lab=WL11}
C {gnd.sym} -620 90 0 0 {name=l_gwl11 lab=0}
C {vsource.sym} -620 160 0 0 {name=Vwl12 value="0" savecurrent=false}
C {lab_pin.sym} -620 130 0 1 {name=l_vwl12 sig_type=std_logic lab=WL12}
C {gnd.sym} -620 190 0 0 {name=l_gwl12 lab=0}
C {vsource.sym} -620 260 0 0 {name=Vwl13 value="0" savecurrent=false}
C {lab_pin.sym} -620 230 0 1 {name=l_vwl13 sig_type=std_logic lab=WL13}
C {gnd.sym} -620 290 0 0 {name=l_gwl13 lab=0}
C {vsource.sym} -620 360 0 0 {name=Vwl14 value="0" savecurrent=false}
C {lab_pin.sym} -620 330 0 1 {name=l_vwl14 sig_type=std_logic lab=WL14}
C {gnd.sym} -620 390 0 0 {name=l_gwl14 lab=0}
C {capa.sym} 300 -150 0 0 {name=Cdout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -180 0 1 {name=l_cdout sig_type=std_logic lab=DOUT}
C {gnd.sym} 300 -120 0 0 {name=l_gcdout lab=0}
C {code_shown.sym} 300 -40 0 0 {name=s1 only_toplevel=false value="* The kit's models: ngspice expands PDK_ROOT from the environment
.lib \\"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\\" tt
* The column's schematic netlist and those of its cells, from python3 -m wiscell build (make),
* relative to the folder in which ngspice starts
.include \\"build/spice/wiscell_bitcell.spice\\"
.include \\"build/spice/wiscell_precharge.spice\\"
.include \\"build/spice/wiscell_write_driver.spice\\"
.include \\"build/spice/wiscell_sense_inverter.spice\\"
.include \\"build/spice/wiscell_bitline_pullup.spice\\"
.include \\"build/spice/wiscell_column16.spice\\"
* Row 15 holds a 1 (Q high), every other row a 0
.ic v(x1.xr15.q)=1.8 v(x1.xr15.qb)=0 v(x1.xr0.q)=0 v(x1.xr0.qb)=1.8
.ic v(x1.xr1.q)=0 v(x1.xr1.qb)=1.8 v(x1.xr2.q)=0 v(x1.xr2.qb)=1.8
.ic v(x1.xr3.q)=0 v(x1.xr3.qb)=1.8 v(x1.xr4.q)=0 v(x1.xr4.qb)=1.8
.ic v(x1.xr5.q)=0 v(x1.xr5.qb)=1.8 v(x1.xr6.q)=0 v(x1.xr6.qb)=1.8
.ic v(x1.xr7.q)=0 v(x1.xr7.qb)=1.8 v(x1.xr8.q)=0 v(x1.xr8.qb)=1.8
.ic v(x1.xr9.q)=0 v(x1.xr9.qb)=1.8 v(x1.xr10.q)=0 v(x1.xr10.qb)=1.8
.ic v(x1.xr11.q)=0 v(x1.xr11.qb)=1.8 v(x1.xr12.q)=0 v(x1.xr12.qb)=1.8
.ic v(x1.xr13.q)=0 v(x1.xr13.qb)=1.8 v(x1.xr14.q)=0 v(x1.xr14.qb)=1.8
.control
set num_threads=1
tran 5p 3n 0 20p
* DOUT just before WL15 rises, then 50 ps before it falls; the cell after the read
meas tran dout_before find v(dout) at=0.45n
meas tran dout_sample find v(dout) at=2.45n
meas tran vdd_sample find v(vdd) at=2.45n
meas tran q15_end find v(x1.xr15.q) at=3n
meas tran qb15_end find v(x1.xr15.qb) at=3n
.endc"}
