# A switched line boost disturbed the reference

The first fast settle added three more feeds and replicas to each bias line only while the gates were tied to the lines, to spare the rest current. It failed twice. Switched at their gates, each extra feed's gate was joined to the reference through a pass device and pulled off by a second one; the pull on ng turned on while its pass was still on and dragged the reference, and the lines stepped by 33 to 70 mV for 0.4 us when the boost ended. Switched at their sources instead, the 48 um feed's source fell about 0.2 V when its switch opened and coupled through its gate capacitance into pg, with the same result. Both were replaced by lines that carry four times their old current all the time. The switches that tie the gates to the lines also kicked the lines by 15 mV for 10 ns as they opened, which the gates took with them; the signals that open them now change over 70 to 250 ns (bias bench, extracted), and the switches' charge goes back into the lines.
