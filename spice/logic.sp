* the sequencer's wrapper: input cells, clock phases, hold phases and output cells

.subckt logic clk rst_n pd en_bias en_filter en_loop sample transfer isolate preset ready ck ckb vddd vss

* input cells
xclk_in clk_cell clk vddd vss sg13g2_buf_1 $ smallest buffer, it drives the phase drivers and the bridge only
xrst_in rst_n_cell rst_n vddd vss sg13g2_buf_1 $ smallest buffer, one bridge input
xpd_in pd_cell pd vddd vss sg13g2_buf_1 $ smallest buffer, one bridge input

* clock phases for the chopper and the commutator
xck ck clk_cell vddd vss sg13g2_buf_2 $ about 1 ns edges into 300 fF of switch gates and wire
xckb ckb clk_cell vddd vss sg13g2_inv_2 $ same output stage as xck, so both phases see the same edge
xwire_clk clk_cell vss cparasitic c=5f $ input cell to the phase drivers and the bridge

* sequencer, from spice/sequencer_rtl.sp or build/gates/sequencer.spice as the bench includes
* its core runs from vddd_core, which the header cuts in power-down
xsequencer clk_cell rst_n_cell pd_cell en_bias_drive en_filter_drive en_loop_drive copy_drive copy_late_drive
+ isolate_drive preset_drive ready_drive release_n sleep vddd vddd_core vss sequencer
xheader vddd_core sleep vddd vddd sg13_hv_pmos w=10u l=0.45u $ thick oxide, leaks pA when off; about 3 kOhm on at slow
xdecap vddd_core vss cap_cmim w=44u l=44u $ 3 pF holds the switched rail within 0.13 V at the core's clock edges; fits over the cells

* isolation of the core's outputs, held at their power-down values until the core is released
* every clamp blocks both halves of the gate that sees a floating input, so no cell draws through
xisolated isolated release_n vddd vss sg13g2_inv_1 $ high until release
xcopy_clamp copy_safe copy_drive release_n vddd vss sg13g2_and2_1
xcopy_late_clamp copy_late_safe copy_late_drive release_n vddd vss sg13g2_and2_1

* sample and transfer phases of the hold
* the two nors are cross-coupled, so one phase rises only after the other has fallen. copy changes
* just after a rising edge and copy_late just after a falling edge, each while its own phase is off.
* while both are low the transfer switch stays closed, so c_t never floats on its own.
xclk_inv clkb_cell clk_cell vddd vss sg13g2_inv_1 $ local inverse, keeps the phase generator off the chopper's drivers
xlow low clk_cell high vddd vss sg13g2_nor2_1 $ no delay cells in the loop: they added about 70% to the cpu time of a lock
xhigh high clkb_cell low vddd vss sg13g2_nor2_1
xjoin join copy_safe copy_late_safe vddd vss sg13g2_nor2_1
xsample_out sample copy_safe low vddd vss sg13g2_and2_1 $ c_int to c_t while clk is low
xtransfer_out transfer copy_late_safe high join vddd vss sg13g2_a21o_1 $ c_t to c_hold while clk is high, or while copy is off

* output cells, which are the isolation clamps too
xen_bias_out en_bias en_bias_drive release_n vddd vss sg13g2_and2_1 $ enable of the bias cell, one gate load
xen_filter_out en_filter en_filter_drive release_n vddd vss sg13g2_and2_1 $ enables of both filters, a few gate loads
xen_loop_out en_loop en_loop_drive release_n vddd vss sg13g2_and2_1 $ enable of the loop integrator
xisolate_out isolate isolate_drive isolated vddd vss sg13g2_or2_2 $ isolation switches of c_int
xpreset_out preset preset_drive release_n vddd vss sg13g2_and2_2 $ preset switches of the three hold capacitors
xready_out ready ready_drive release_n vddd vss sg13g2_and2_1 $ one pin, no speed needed
xwire_sample sample vss cparasitic c=10f $ line to the hold cell
xwire_transfer transfer vss cparasitic c=10f $ line to the hold cell
xwire_isolate isolate vss cparasitic c=10f $ line to the hold cell and the loop integrator
xwire_preset preset vss cparasitic c=10f $ line to the hold cell and the loop integrator
xwire_enable en_filter vss cparasitic c=20f $ line to the main filter and the replica

.ends logic
