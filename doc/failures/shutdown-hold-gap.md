# A gap between the pmos release and the nmos hold at shut-down

When en falls, each stage's pmos gate was pulled to vdd by a device driven from en, while its nmos gate was held at vdd through hold, a nor of en that runs to all four stages. On the extracted core hold then carried 0.36 pF of wiring (109 fF of it to fastb), and its two 1 um series pmos raised it about 1 ns after the pmos had already let go: with the nmos gate low in that part of its cycle, drain 2 flew to 0.71 V below vss (ring_shutdown, tt, extracted; 22 mV on the schematic). hold's pull-ups are now 4 um, and the pmos gate is pulled up by holdb, the same edge that holds the nmos on. The extracted excursion at tt fell to 145 mV against the 300 mV limit.
