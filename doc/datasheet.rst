AMACC datasheet
===============

AMACC is a latched over-voltage guard for the CC pin of a USB Type-C
power-delivery controller in SKY130. A wide nfet_g5v0d10v5 pass switch joins
the CC bond pad to the controller's CC node. When the pad rises through a
trimmed trip level of 8.5 V, a trigger path of a current-limiting resistor,
four diode-connected pfet_g5v0d10v5 devices and a tapped res_high_po ladder
sets a resistor-coupled cross-coupled latch, and a two-inverter gate driver
pulls the pass gate low within 1 us. The switch stays off through a 1.2/50 us
surge until a reset timer on sky130_fd_sc_hd releases the latch a programmed
number of 1 MHz clock periods after the trip. The latch rearms once the pad
is below the trip level again. A supply monitor in the driver holds the
switch off while vdd5 is too low for the latch to work.

The latch follows the resistor-coupled scheme of Ke and Ker, "On-Chip
Over-Voltage Protection Design Against Surge Events on the CC Pin of USB
Type-C Interface", IEEE Transactions on Electron Devices, 2020 (Section III-A),
with the Zener diode replaced by the pfet stack and the sense resistor by a
ladder whose tap is chosen by a 3-bit trim code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - pad
     - inout
     - 0 to 10.5 V
     - CC bond pad
   * - cc
     - inout
     - 0 to 5.5 V
     - CC node of the controller, joined to pad through the pass switch
   * - trim0, trim1, trim2
     - in
     - vdd5
     - trim code, trim0 the least significant bit; static after production trim
   * - release_lv
     - in
     - vlogic
     - high releases the latch; from the reset timer
   * - trip_n_lv
     - out
     - vlogic
     - low while the latch holds a trip; to the reset timer
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - supply of the trigger path, latch, driver and level shifter up
   * - vlogic
     - supply
     - 1.62 to 1.98 V
     - logic supply of the level shifters
   * - vss
     - ground
     -
     - substrate and ground

The reset timer (``rtl/reset_timer.sv``) is a separate logic block:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low, holds released low
   * - trip_n
     - in
     - trip flag from trip_n_lv, asynchronous, through a two-stage synchronizer
   * - count[7:0]
     - in
     - release delay in clock periods, 0 meaning 256
   * - released
     - out
     - to release_lv; high from count periods after the synchronized trip until trip_n returns high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - vdd5
     - 4.5
     - 5.5
     - V
   * - vlogic
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Pad voltage, steady
     - 0
     - 10.5
     - V
   * - Pad surge, 1.2/50 us open circuit
     -
     - 10
     - V
   * - Load on cc (Rd)
     - 5.1
     -
     - kohm
   * - Timer clock
     -
     - 1
     - MHz

The signed-off corners are tt (typical devices and passives, 5 V, 27 C,
vlogic 1.8 V), ss_cold (slow devices, high resistance and capacitance, 4.5 V,
-40 C, vlogic 1.62 V) and ff_hot (fast devices, low resistance and
capacitance, 5.5 V, 85 C, vlogic 1.98 V). Every bench drives the pad through
42 ohm with 2 pF of bond pad, ramps both supplies from 0 V in 10 us and loads
cc with 5.1 kohm. The drain rating of the 5 V devices is 10.5 V, so code 7
must trip below it at every corner.
