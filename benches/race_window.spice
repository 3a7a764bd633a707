* ---------------------------------------------------------------------------
* race_window.spice    Time-step cap for the races of a deck
* ---------------------------------------------------------------------------
* Not part of the macro. It reads the nodes of one core and draws no
* current from them: B-sources sense the voltages, and the pacer drives a
* capacitor of its own.
*
* ngspice's step control keeps the truncation error of every charge under
* its tolerance. A capacitor driven by a sine of period 3 x race_step holds
* the step under race_step while its window is open (the longest step in a
* window of the arbiter deck at slow was 0.43 ns), and draws no step limit
* at all while the window is closed. This caps the step without
* breakpoints, which would restart the integration at first order each
* time. A sine only holds the step while it is sampled a few times a
* period; a step that is already longer than its period when it switches
* on aliases it and is not cut (design notes, section 2.20).
*
* The window opens at either launch edge and stays open until the race has
* settled:
*   rising launch   until the strobe rises (both chain outputs high and the
*                   mutex decided), so an undecided mutex keeps it open
*   falling launch  while either chain output or the strobe is still high
* and then for about 3 ns more while the slave settles.

.subckt race_window launch_b avdd out_s vs out_r vr strobe vlow qs qr
.param race_step=0.5n latch_period=0.3n latch_amp=1

* A rail under 0.3 V reads as idle, so an unpowered chain keeps it closed,
* and the window stays shut while avdd ramps up.
Blaunch  idle   0 v = 1 / (1 + exp(-(v(launch_b) - v(avdd)/2) / 0.02))
Bstrobe  fired  0 v = 1 / (1 + exp(-(v(strobe) - v(vlow)/2) / 0.02)) / (1 + exp(-(v(vlow) - 0.3) / 0.02))
Bout_s   high_s 0 v = 1 / (1 + exp(-(v(out_s) - v(vs)/2) / 0.02)) / (1 + exp(-(v(vs) - 0.3) / 0.02))
Bout_r   high_r 0 v = 1 / (1 + exp(-(v(out_r) - v(vr)/2) / 0.02)) / (1 + exp(-(v(vr) - 0.3) / 0.02))
Bopen    open   0 v = ((1 - v(idle)) * (1 - v(fired))
+                   + v(idle) * (1 - (1 - v(high_s)) * (1 - v(high_r)) * (1 - v(fired))))
+                   / (1 + exp(-(v(avdd) - 0.9) / 0.02))

* settling hold, 2 ns
Rhold    open  held 1k
Chold    held  0    2p

Bpacer   pace  0 v = 0.1 / (1 + exp(-(v(held) - 0.2) / 0.01)) * sin(2 * pi * time / (3 * race_step))
Cpacer   pace  0 1f

* Latch step. While both chain outputs are high and either mutex output is
* between 10 and 90 % of vlow, the mutex regenerates, with a time constant
* of about 0.15 ns at typ and far longer at ss, -40 C. A step near that time
* constant leaves Newton's matrix nearly singular, and with no voltage
* limiting in PSP103 the iterates then run to NaN, so the step is held well
* under it until the mutex has decided, whatever the strobe does.
*
* A sine in quadrature (sine and cosine on two capacitors) keeps the
* truncation error the same at every phase, so the step stays even. The
* charge of the race pacer (0.1 fC) is under ngspice's charge tolerance
* (chgtol, 10 fC), so there the step also falls with the amplitude; the
* latch pacer's period and amplitude are set for the step, not derived
* from it: period 0.3 ns at 1 V held the step at 26 to 46 ps (median 28 ps)
* through a near-tie at typ (design notes, section 2.20). A sine of period
* 90 ps at 0.1 V, the first form, was sampled at 200 to 380 ps once the
* race pacer had let the step grow: it aliased and held nothing.
Bmid     mid   0 v = 1 - (1 - 1 / (1 + exp(-(v(qs) - 0.1*v(vlow)) / 0.01)) / (1 + exp(-(0.9*v(vlow) - v(qs)) / 0.01)))
+                      * (1 - 1 / (1 + exp(-(v(qr) - 0.1*v(vlow)) / 0.01)) / (1 + exp(-(0.9*v(vlow) - v(qr)) / 0.01)))
Blatch   fine  0 v = {latch_amp} / (1 + exp(-(v(mid) - 0.2) / 0.01)) * v(high_s) * v(high_r)
+                  * sin(2 * pi * time / latch_period)
Bquad    quad  0 v = {latch_amp} / (1 + exp(-(v(mid) - 0.2) / 0.01)) * v(high_s) * v(high_r)
+                  * cos(2 * pi * time / latch_period)
Clatch   fine  0 1f
Cquad    quad  0 1f
.ends race_window

* ---------------------------------------------------------------------------
* Level-shifter window
* ---------------------------------------------------------------------------
* The level shifter flips once at the end of each count, when lost rises,
* after the race window has closed. At ss, -40 C, 1.32 V its weak latch
* takes tens of ns to flip, and with the 10 ns steps outside the race
* windows ngspice stopped in that flip (design notes, section 2.21). This
* window holds the step under race_step while the shifter's output
* disagrees with its input, and for about 2 ns after, with the same pacer
* as the race window. Only the macro decks use it: in the offset deck it
* moved the steps so that another sample stopped (section 2.21).
* At power-up the shifter's latch (left, right) starts between the rails
* and flips slowly while V_low rises, with its input and output both low;
* a cold-start reading stopped there at typ, 2.0 pF, 2.1 us (section
* 2.22). The window is therefore also open while either latch node sits
* between 10 % and 90 % of the supply.
.subckt shift_window in out vlow avdd left right
.param race_step=0.5n
Bin      high_in  0 v = 1 / (1 + exp(-(v(in) - v(vlow)/2) / 0.02))
Bout     high_out 0 v = 1 / (1 + exp(-(v(out) - v(avdd)/2) / 0.02))
Bdiffer  differ   0 v = (v(high_in) + v(high_out) - 2 * v(high_in) * v(high_out))
+                     / (1 + exp(-(v(avdd) - 0.9) / 0.02)) / (1 + exp(-(v(vlow) - 0.3) / 0.02))
Bmid     mid      0 v = (1 - (1 - 1 / (1 + exp(-(v(left) - 0.1*v(avdd)) / 0.01)) / (1 + exp(-(0.9*v(avdd) - v(left)) / 0.01)))
+                       * (1 - 1 / (1 + exp(-(v(right) - 0.1*v(avdd)) / 0.01)) / (1 + exp(-(0.9*v(avdd) - v(right)) / 0.01))))
+                     / (1 + exp(-(v(avdd) - 0.9) / 0.02))
Bopen    open     0 v = 1 - (1 - v(differ)) * (1 - v(mid))
Rhold    open     held 1k
Chold    held     0    2p
Bpacer   pace     0 v = 0.1 / (1 + exp(-(v(held) - 0.2) / 0.01)) * sin(2 * pi * time / (3 * race_step))
Cpacer   pace     0 1f
.ends shift_window
