# Channel model

model/lade_model.sv is a real-number model of lade_chan. Its core, lade_model_core, holds the preamplifier, the transconductor, the trim DAC and the two converter paths. lade_model wraps the core and the calibration logic rtl/lade_cal.sv with the channel's pins (in, vref, vrgm, iref, iptat, clk, rst_n, pulse_p, pulse_n, done, vdd, vss). The model takes the figures of one corner, or of one mismatch sample, from a parameter file that block simulations write, and iref and iptat are pins only: the file already holds the corner's bench currents.

## Equations

The preamplifier output is

amp = vref + offset − G·(u − w) + n(t) + kick·(f_a + f_b)

where u is the electrode against vref (zero while short holds C_A's plate), w is the level that x has followed, so u − w is u through the high-pass of corner fhp = I_F/(2π C_B U_t), and G = C_A/C_B. The signal reaches amp through the closed loop's time constant tau_cl. offset is vos_closed while init is closed (the OTA is a follower), and once init opens it moves with the high-pass time constant to vos_final while short is still asserted and to vos_open once short opens, the output in use sitting k·Vos from its init-closed level. n(t) is the preamplifier's noise in use, a list of samples drawn from its .noise spectrum, added only while init is open.

The transconductor takes v = amp − vrgm and sinks i_p(v) from path a's integrator and i_n(v) from path b's, read from its measured curve by linear interpolation. The DAC adds its measured sink currents at the code in hand. Each path fires at

f = I/(C_int·V_th + I·T_dead) = I/(Q + I·T)

and holds that rate for one period. The two paths pull each other's phase: each path's rate takes (K/2)·sin(2π φ) from the other path's phase φ at its own firing, so their difference obeys Adler's equation and locks when the rates differ by less than K, the coupling.

## Parameter file

One item a line, `name value...`, `#` lines ignored. Every key below must stand once, except vos_final, which defaults to vos_open, and the table keys, which add a point each.

| Key | Values | Meaning |
|---|---|---|
| gain | G | preamplifier gain magnitude at 10 Hz (the output moves against the electrode) |
| fhp | Hz | high-pass corner |
| tau_cl | s | closed-loop time constant of the output |
| vos_closed | V | amp − vref with init closed |
| vos_final | V | amp − vref with init open and short asserted (the final pair's state) |
| vos_open | V | amp − vref in use, settled |
| kick | V·s | mean shift of amp per unit of the paths' summed rate |
| coupling | Hz | lock half-width K of the two paths |
| path_a, path_b | Q (C), T (s) | charge per cycle and dead time of each path |
| gm | v, i_p, i_n | transconductor sink currents (A) at v = amp − vrgm (V), v ascending, at least 5 points |
| dac | code, i_p, i_n | DAC sink currents (A) at every code 0 to 63 |
| noise_step | s | interval of the noise samples |
| noise | V | one noise sample of amp in use |

The run takes `+params=FILE`, `+phase_b=X` (path b starts X of a period after path a) and `+hp_skip_s=S`: when init opens, the output settles as far as S seconds of the high-pass would take it. A build whose wait after init opens is 4096 clocks passes S = (4e6 − 4096) clocks, so the final windows see the output where the production wait of 1 s leaves it. `+hp_scale=R` makes the high-pass R times faster (R far below 1 holds it, for sweeps at a fixed input).

## Benches

benches/model/model_top.sv runs the model in three ways: one calibration from reset, a sweep of the transconductor input at code 32 with the logic held in reset, and a sweep of the electrode in use. Verilator builds it (`make model-builds`) for the production lengths, for a wait of 4096 clocks, and for the logic bench's search cases (a 64-clock settle and 3 ms final windows). The offset bench writes each sample's parameter file and calibrates it; the logic bench runs its cases from typed linear channels in tests/cases/logic; the model bench compares the model with the transistors.
