* Receiver coil
* Centre-tapped receiving coil tuned to the carrier, as one parallel tank on
* each terminal with a Q of 30, driven by the induced current. The amplitude
* node amp scales the induced current (1 for the unmodulated carrier).

.subckt bench_coil ac1 ac2 amp carrier=20e6 peak=1.0 q=30 ctank=100p cload=0.5p
.param omega={2*3.141592653589793*carrier}
.param ltank={1/(omega*omega*(ctank+cload))}
.param rtank={q/(omega*(ctank+cload))}

* Induced current
bdrive1 0 ac1 i={peak/rtank}*v(amp)*sin({omega}*time)
bdrive2 0 ac2 i={-peak/rtank}*v(amp)*sin({omega}*time)

* Tanks
ltank1 ac1 0 {ltank}
ctank1 ac1 0 {ctank}
rtank1 ac1 0 {rtank}
ltank2 ac2 0 {ltank}
ctank2 ac2 0 {ctank}
rtank2 ac2 0 {rtank}
.ends bench_coil
