* DRIVER INPUT
* One level a period from -0.9 to +0.9 of the stage range at the stage under test; the driver
* decides +1 except at the lowest levels.
Idrvp vdd drive_inp PWL(
+ 0 {ib*1.34375} {2.25*tclk} {ib*1.34375} {2.25*tclk+0.5n} {ib*0.4448} {3.25*tclk} {ib*0.4448}
+ {3.25*tclk+0.5n} {ib*0.462745} {4.25*tclk} {ib*0.462745} {4.25*tclk+0.5n} {ib*1.01675}
+ {5.25*tclk} {ib*1.01675} {5.25*tclk+0.5n} {ib*1.0347} {6.25*tclk} {ib*1.0347}
+ {6.25*tclk+0.5n} {ib*1.05265} {7.25*tclk} {ib*1.05265} {7.25*tclk+0.5n} {ib*1.07059}
+ {8.25*tclk} {ib*1.07059} {8.25*tclk+0.5n} {ib*1.08855} {9.25*tclk} {ib*1.08855}
+ {9.25*tclk+0.5n} {ib*1.1065} {10.25*tclk} {ib*1.1065} {10.25*tclk+0.5n} {ib*1.12444}
+ {11.25*tclk} {ib*1.12444} {11.25*tclk+0.5n} {ib*1.14239} {12.25*tclk} {ib*1.14239}
+ {12.25*tclk+0.5n} {ib*1.16034} {13.25*tclk} {ib*1.16034} {13.25*tclk+0.5n} {ib*1.17829}
+ {14.25*tclk} {ib*1.17829} {14.25*tclk+0.5n} {ib*1.19623} {15.25*tclk} {ib*1.19623}
+ {15.25*tclk+0.5n} {ib*1.21419} {16.25*tclk} {ib*1.21419} {16.25*tclk+0.5n} {ib*1.23213}
+ {17.25*tclk} {ib*1.23213} {17.25*tclk+0.5n} {ib*1.25008} {18.25*tclk} {ib*1.25008}
+ {18.25*tclk+0.5n} {ib*1.26803} {19.25*tclk} {ib*1.26803} {19.25*tclk+0.5n} {ib*1.28598}
+ {20.25*tclk} {ib*1.28598} {20.25*tclk+0.5n} {ib*1.30393} {21.25*tclk} {ib*1.30393}
+ {21.25*tclk+0.5n} {ib*1.32187} {22.25*tclk} {ib*1.32187} {22.25*tclk+0.5n} {ib*1.33982}
+ {23.25*tclk} {ib*1.33982} {23.25*tclk+0.5n} {ib*1.35777} {24.25*tclk} {ib*1.35777}
+ {24.25*tclk+0.5n} {ib*1.37572} {25.25*tclk} {ib*1.37572} {25.25*tclk+0.5n} {ib*1.39366}
+ {26.25*tclk} {ib*1.39366} {26.25*tclk+0.5n} {ib*1.41162} {27.25*tclk} {ib*1.41162}
+ {27.25*tclk+0.5n} {ib*1.42956} {28.25*tclk} {ib*1.42956} {28.25*tclk+0.5n} {ib*1.44751}
+ {29.25*tclk} {ib*1.44751} {29.25*tclk+0.5n} {ib*1.46546} {30.25*tclk} {ib*1.46546}
+ {30.25*tclk+0.5n} {ib*1.48341} {31.25*tclk} {ib*1.48341} {31.25*tclk+0.5n} {ib*1.50135}
+ {32.25*tclk} {ib*1.50135} {32.25*tclk+0.5n} {ib*1.51931} {33.25*tclk} {ib*1.51931}
+ {33.25*tclk+0.5n} {ib*1.53726} {34.25*tclk} {ib*1.53726} {34.25*tclk+0.5n} {ib*1.5552}
+ {35.25*tclk} {ib*1.5552} {35.25*tclk+0.5n} {ib*1.34375} )
Idrvn vdd drive_inn PWL(
+ 0 {ib*0.65625} {2.25*tclk} {ib*0.65625} {2.25*tclk+0.5n} {ib*1.5552} {3.25*tclk} {ib*1.5552}
+ {3.25*tclk+0.5n} {ib*1.53726} {4.25*tclk} {ib*1.53726} {4.25*tclk+0.5n} {ib*0.98325}
+ {5.25*tclk} {ib*0.98325} {5.25*tclk+0.5n} {ib*0.9653} {6.25*tclk} {ib*0.9653}
+ {6.25*tclk+0.5n} {ib*0.94735} {7.25*tclk} {ib*0.94735} {7.25*tclk+0.5n} {ib*0.929405}
+ {8.25*tclk} {ib*0.929405} {8.25*tclk+0.5n} {ib*0.911455} {9.25*tclk} {ib*0.911455}
+ {9.25*tclk+0.5n} {ib*0.893505} {10.25*tclk} {ib*0.893505} {10.25*tclk+0.5n} {ib*0.87556}
+ {11.25*tclk} {ib*0.87556} {11.25*tclk+0.5n} {ib*0.85761} {12.25*tclk} {ib*0.85761}
+ {12.25*tclk+0.5n} {ib*0.83966} {13.25*tclk} {ib*0.83966} {13.25*tclk+0.5n} {ib*0.821715}
+ {14.25*tclk} {ib*0.821715} {14.25*tclk+0.5n} {ib*0.803765} {15.25*tclk} {ib*0.803765}
+ {15.25*tclk+0.5n} {ib*0.785815} {16.25*tclk} {ib*0.785815} {16.25*tclk+0.5n} {ib*0.76787}
+ {17.25*tclk} {ib*0.76787} {17.25*tclk+0.5n} {ib*0.74992} {18.25*tclk} {ib*0.74992}
+ {18.25*tclk+0.5n} {ib*0.73197} {19.25*tclk} {ib*0.73197} {19.25*tclk+0.5n} {ib*0.714025}
+ {20.25*tclk} {ib*0.714025} {20.25*tclk+0.5n} {ib*0.696075} {21.25*tclk} {ib*0.696075}
+ {21.25*tclk+0.5n} {ib*0.678125} {22.25*tclk} {ib*0.678125} {22.25*tclk+0.5n} {ib*0.66018}
+ {23.25*tclk} {ib*0.66018} {23.25*tclk+0.5n} {ib*0.64223} {24.25*tclk} {ib*0.64223}
+ {24.25*tclk+0.5n} {ib*0.62428} {25.25*tclk} {ib*0.62428} {25.25*tclk+0.5n} {ib*0.606335}
+ {26.25*tclk} {ib*0.606335} {26.25*tclk+0.5n} {ib*0.588385} {27.25*tclk} {ib*0.588385}
+ {27.25*tclk+0.5n} {ib*0.570435} {28.25*tclk} {ib*0.570435} {28.25*tclk+0.5n} {ib*0.55249}
+ {29.25*tclk} {ib*0.55249} {29.25*tclk+0.5n} {ib*0.53454} {30.25*tclk} {ib*0.53454}
+ {30.25*tclk+0.5n} {ib*0.51659} {31.25*tclk} {ib*0.51659} {31.25*tclk+0.5n} {ib*0.498645}
+ {32.25*tclk} {ib*0.498645} {32.25*tclk+0.5n} {ib*0.480695} {33.25*tclk} {ib*0.480695}
+ {33.25*tclk+0.5n} {ib*0.462745} {34.25*tclk} {ib*0.462745} {34.25*tclk+0.5n} {ib*0.4448}
+ {35.25*tclk} {ib*0.4448} {35.25*tclk+0.5n} {ib*0.65625} )
Iinjp vdd drive_outp PWL(
+ 0 {ib*0} )
Iinjn vdd drive_outn PWL(
+ 0 {ib*0} )
