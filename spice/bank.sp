.subckt bank vdd vss vddd vcm refp refn ibias p1 p1b p2 p2b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sign rst outp outn clamp clamp_b vddd_off

* SIGN AND RESET LEVEL SHIFTERS
xshift_sign vdd vss vddd sign sgn sgnb vddd_off levelshift
xshift_reset vdd vss vddd rst reset reset_b vddd_off levelshift

* UNIT DRIVERS, EACH WITH ITS OWN LEVEL SHIFTER
xdrive0 vdd vss vddd sel0 bon0 bonb0 con0 vddd_off unitdrive
xdrive1 vdd vss vddd sel1 bon1 bonb1 con1 vddd_off unitdrive
xdrive2 vdd vss vddd sel2 bon2 bonb2 con2 vddd_off unitdrive
xdrive3 vdd vss vddd sel3 bon3 bonb3 con3 vddd_off unitdrive
xdrive4 vdd vss vddd sel4 bon4 bonb4 con4 vddd_off unitdrive
xdrive5 vdd vss vddd sel5 bon5 bonb5 con5 vddd_off unitdrive
xdrive6 vdd vss vddd sel6 bon6 bonb6 con6 vddd_off unitdrive
xdrive7 vdd vss vddd sel7 bon7 bonb7 con7 vddd_off unitdrive
xdrive8 vdd vss vddd sel8 bon8 bonb8 con8 vddd_off unitdrive
xdrive9 vdd vss vddd sel9 bon9 bonb9 con9 vddd_off unitdrive
xdrive10 vdd vss vddd sel10 bon10 bonb10 con10 vddd_off unitdrive
xdrive11 vdd vss vddd sel11 bon11 bonb11 con11 vddd_off unitdrive
xdrive12 vdd vss vddd sel12 bon12 bonb12 con12 vddd_off unitdrive
xdrive13 vdd vss vddd sel13 bon13 bonb13 con13 vddd_off unitdrive
xdrive14 vdd vss vddd sel14 bon14 bonb14 con14 vddd_off unitdrive
xdrive15 vdd vss vddd sel15 bon15 bonb15 con15 vddd_off unitdrive

* ARRAY AND OTA
xarray vdd vss vcm refp refn sump sumn outp outn reset reset_b sgn sgnb bon0 bon1 bon2 bon3 bon4 bon5 bon6 bon7 bon8 bon9 bon10 bon11 bon12 bon13 bon14 bon15 bonb0 bonb1 bonb2 bonb3 bonb4 bonb5 bonb6 bonb7 bonb8 bonb9 bonb10 bonb11 bonb12 bonb13 bonb14 bonb15 con0 con1 con2 con3 con4 con5 con6 con7 con8 con9 con10 con11 con12 con13 con14 con15 array
xota vdd vss ibias vcm p1 p1b p2 p2b sumn sump outp outn outp outn clamp clamp_b ota
.ends bank
