# Model bench read an unsettled chain at slow_cold

The model bench first ran the opened ring for 4 us and read its stages over the last ten cycles. At slow_cold the stage gates were still settling through their 250 kOhm bias resistors after the fast-settle window (1.8 us at that corner), and the driver delay fell from 9.2 ns to 7.6 ns over the last 1.2 us of the run. The model then ran at 6.468 MHz against 6.643 MHz on the transistor ring, 2.6% off (model bench, slow_cold, extracted). The chain now runs for 7 us, and the model lands within 0.32% at slow_cold.
