* ---------------------------------------------------------------------------
* offset.inc    sources of the offset deck
* ---------------------------------------------------------------------------

* A node latch must resolve about 0.2 mV at its input against nodes near
* 1.2 V. Scratch runs of the whole core (ff, one mismatch sample, extracted
* slice, Gear integration) stepped the input by 0.1 mV every two strobes:
* the node latch switched at the same steps at reltol 2e-4, 1e-4, 3e-5 and
* 1e-5, one step (0.1 mV) earlier at 3e-4 and four steps earlier at 1e-3
* (design notes, 1.17).
*
* The bench integrates by the trapezoidal rule with device bypass, at reltol
* 3e-4. Node 0 and node 4 searched at fixed codes (tt, sample 1, 34 cycles)
* gave, against Gear at 1e-4 (+0.969 and +0.094 mV, 374 s of CPU):
*   Gear at 3e-4                      +0.906  +0.094 mV   274 s
*   trapezoidal, bypass, at 3e-4      +0.781  +0.094 mV   159 s
*   trapezoidal, bypass, at 2e-4      +0.844  +0.031 mV   208 s
*   trapezoidal, bypass, at 1e-4      +0.906  +0.094 mV   244 s
* The whole nine-node bench at tt and ss, samples 1 and 2, calibrated every
* preamp to the same code at 3e-4 as at 2e-4, and every threshold came
* within 0.19 mV of its value at 2e-4, for 6 % to 10 % less CPU (design
* notes, 1.26). The thresholds carry an error of about 0.1 mV to 0.2 mV.
.options reltol=3e-4

* KLU halves the CPU time of the whole core.
.options klu method=trap bypass=1

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
VDD       VDD    0      {vdd}
VSS       VSS    0      0
VREFP     REFPS  0      {vrefp}
VREFN     REFNS  0      {vrefn}
RREFP     REFPS  VREFP  10
RREFN     REFNS  VREFN  10
CREFP     VREFP  0      10p
CREFN     VREFN  0      10p
IBIAS     0      IBIAS  {ibias}
RIBIAS    IBIAS  0      100meg

* ---------------------------------------------------------------------------
* Input, 100 Ohm a side
* ---------------------------------------------------------------------------
* The search moves both sides about vcm with alter.
VINP      INPS   0      {vcm}
VINN      INNS   0      {vcm}
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* ---------------------------------------------------------------------------
* Clock through a kit buffer
* ---------------------------------------------------------------------------
* rising edges at 10 ns + 20 ns k; the buffer drives the CLK pin, which
* holds the core's own clock buffer
VCLK      CLKS   0      PULSE(0 {vdd} 9.9n 100p 100p 9.9n 20n)
XCLK      CLKS   VSS    VSS    VDD    VDD    CLK    sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------------------
* Calibration line
* ---------------------------------------------------------------------------
VCAL      CAL    0      0
