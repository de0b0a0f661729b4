# Bottom-plate tracks that coupled into the LSB

In each stage the bank's four bottom-plate nets leave the array on Metal4 bit lines and run to their switches on channel tracks that lay 0.3 um apart. While a bit is off its bottom plate follows ph through its bias switch, so the coupling of the bit-0 track to the tracks of bits 1 and 3 (14.7 and 13.6 fF) switched with bit 0 as if it were part of its unit: the LSB read 164 / 181 / 150 fF at tt / slow_cold / fast_hot (bank bench, extracted) against 150 fF on the schematic, over the 180 fF bound at slow_cold, and bits 2 and 3 weighed 5% less than 4 and 8 LSBs. Widening the bit lines' pitch under the array from 1.5 to 3 um changed nothing, which placed the coupling in the channel. The bottom-plate tracks are now 1.5 um apart there: 148.8 / 165.4 / 134.0 fF.
