.subckt bank vdd vss vddd vcm refp refn ibias p1 p1b p2 p2b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sign rst outp outn

* SELECT LEVEL SHIFTERS
xshift0 vdd vss vddd sel0 select0 select0_b levelshift
xshift1 vdd vss vddd sel1 select1 select1_b levelshift
xshift2 vdd vss vddd sel2 select2 select2_b levelshift
xshift3 vdd vss vddd sel3 select3 select3_b levelshift
xshift4 vdd vss vddd sel4 select4 select4_b levelshift
xshift5 vdd vss vddd sel5 select5 select5_b levelshift
xshift6 vdd vss vddd sel6 select6 select6_b levelshift
xshift7 vdd vss vddd sel7 select7 select7_b levelshift
xshift8 vdd vss vddd sel8 select8 select8_b levelshift
xshift9 vdd vss vddd sel9 select9 select9_b levelshift
xshift10 vdd vss vddd sel10 select10 select10_b levelshift
xshift11 vdd vss vddd sel11 select11 select11_b levelshift
xshift12 vdd vss vddd sel12 select12 select12_b levelshift
xshift13 vdd vss vddd sel13 select13 select13_b levelshift
xshift14 vdd vss vddd sel14 select14 select14_b levelshift
xshift15 vdd vss vddd sel15 select15 select15_b levelshift
xshift_sign vdd vss vddd sign sgn sgnb levelshift
xshift_reset vdd vss vddd rst reset reset_b levelshift

* UNIT DRIVERS
xdrive0 vdd vss select0 select0_b bon0 bonb0 con0 conb0 unitdrive
xdrive1 vdd vss select1 select1_b bon1 bonb1 con1 conb1 unitdrive
xdrive2 vdd vss select2 select2_b bon2 bonb2 con2 conb2 unitdrive
xdrive3 vdd vss select3 select3_b bon3 bonb3 con3 conb3 unitdrive
xdrive4 vdd vss select4 select4_b bon4 bonb4 con4 conb4 unitdrive
xdrive5 vdd vss select5 select5_b bon5 bonb5 con5 conb5 unitdrive
xdrive6 vdd vss select6 select6_b bon6 bonb6 con6 conb6 unitdrive
xdrive7 vdd vss select7 select7_b bon7 bonb7 con7 conb7 unitdrive
xdrive8 vdd vss select8 select8_b bon8 bonb8 con8 conb8 unitdrive
xdrive9 vdd vss select9 select9_b bon9 bonb9 con9 conb9 unitdrive
xdrive10 vdd vss select10 select10_b bon10 bonb10 con10 conb10 unitdrive
xdrive11 vdd vss select11 select11_b bon11 bonb11 con11 conb11 unitdrive
xdrive12 vdd vss select12 select12_b bon12 bonb12 con12 conb12 unitdrive
xdrive13 vdd vss select13 select13_b bon13 bonb13 con13 conb13 unitdrive
xdrive14 vdd vss select14 select14_b bon14 bonb14 con14 conb14 unitdrive
xdrive15 vdd vss select15 select15_b bon15 bonb15 con15 conb15 unitdrive

* ARRAY AND OTA
xarray vdd vss vcm refp refn sump sumn outp outn reset reset_b sgn sgnb bon0 bon1 bon2 bon3 bon4 bon5 bon6 bon7 bon8 bon9 bon10 bon11 bon12 bon13 bon14 bon15 bonb0 bonb1 bonb2 bonb3 bonb4 bonb5 bonb6 bonb7 bonb8 bonb9 bonb10 bonb11 bonb12 bonb13 bonb14 bonb15 con0 con1 con2 con3 con4 con5 con6 con7 con8 con9 con10 con11 con12 con13 con14 con15 conb0 conb1 conb2 conb3 conb4 conb5 conb6 conb7 conb8 conb9 conb10 conb11 conb12 conb13 conb14 conb15 array
xota vdd vss ibias vcm p1 p1b p2 p2b sumn sump outp outn outp outn ota
.ends bank
