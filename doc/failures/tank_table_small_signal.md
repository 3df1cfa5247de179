# FSM testbench failed on its own tank

With the first tank table from the model at tt, the FSM testbench counted 13 failures: searches whose
lowest tripping code was 15, 21 to 23, 30, 37 to 39 and 46 locked 5 to 6 codes low, and the EN-drop case
found the wrong trial code.

Cause: each code's settling time was the small-signal time constant of the swing about its steady state.
Codes just below oscillation start have a steady swing of zero and a time constant of up to 237 us, so
the behavioural swing stayed above the trip through a whole trial after the kick. The envelope equation
of the model pulls a large swing down much faster, because the array's conductance falls as the swing
grows.

Fix: `model/fsm_table.py` takes each code's settling time from the model's envelope equation, as the
time to cover 1 - 1/e of the way from the swing that a 2-clock kick leaves to the code's steady swing.
The testbench then gave 0 failures in 66 cases. The RTL was not changed.
