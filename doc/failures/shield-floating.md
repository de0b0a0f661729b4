# The vss shields of the shared channel floated

The drawn core runs each phase, each drain and each bias line between two Metal4 shields on vss in the channel under the blocks. The first drawing joined the shields to each other at their left end on Metal3 but not to the main vss track, so all of them formed one net of 935 fF of its own. LVS matched all the same, because a net that touches no device is not compared, and only the capacitance totals of Magic's extraction showed it. The fix is one Metal3-Metal4 via from the shields' spine to the main vss track. tools/lump.py now stops on any floating net that carries more than 20 fF, since a resistor body, the only floating net the drawing should have, carries 2 to 7 fF.
