* Whole-channel fixture
* Supply ramp, bench bias current, a 100 kHz clock with 5 ns edges through 100 Ohm, RST_N
* held low until trst, the 3 pF sampling capacitor and the electrode.
.param code=10 trst=50u
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

VSUP vsup 0 PWL(0 0 20u {vdd})
RSUP vsup vdd 1
* IOVDD ramps to 3.3 V in 10 us, ahead of VDD. Held at 3.3 V while VDD starts at zero, it left
* the operating point unsolved at ss_cold. On VDD's own 20 us ramp, ngspice stalled at ff_hot in
* the pad cell's DCNDiode as GUARD crossed 89 mV, where the kit's model steps its reverse current.
VIOVDD iovdd 0 PWL(0 0 10u 3.3)
* Trapezoidal integration through the ramp. GUARD, unheld until VDD is up, crosses three times
* n UT of the pad cell's junction diodes, where ngspice's diode model leaves its forward
* expression for its reverse one and the kit's diodes step in current. With the switch lines on
* the netlist's last-stage cells, gear stopped there with timestep too small (at 78 mV at tt,
* 89.5 mV at ff_hot); trap passed every corner of function, startup and power.
.option method=trap
* supply decoupling, as the macro's own well and wiring capacitance would give
XDEC vdd 0 cap_cmim w=20u l=20u
IBIAS 0 ibias DC 1u

VCLK clk_drv 0 PULSE(0 {vdd} 25u 5n 5n 4.995u 10u)
RCLK clk_drv clk 100
VRSTN rstn_drv 0 PWL(0 0 {trst} 0 {trst+10n} {vdd})
RRSTN rstn_drv rst_n 100
ESEL sel 0 vdd 0 1
ET0 t0 0 vdd 0 {b0}
ET1 t1 0 vdd 0 {b1}
ET2 t2 0 vdd 0 {b2}
ET3 t3 0 vdd 0 {b3}
ET4 t4 0 vdd 0 {b4}

XDUT pad guard out ref ibias clk stim rst_n sel t0 t1 t2 t3 t4 vdd 0 shoal_front_gl
.include benches/pad_cell.inc
XBUS out 0 cap_cmim w=44.7u l=44.7u
XEL tis pad electrode
