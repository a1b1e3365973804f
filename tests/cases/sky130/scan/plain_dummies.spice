* generated from plain.spice beside it, with the dummies on clocks of their own: sed -e '1d' -e '/^\.subckt/s/$/ phid phibd/' -e '/^XMND/s/ phib / phibd /' -e '/^XMPD/s/ phi / phid /' plain.spice

.subckt tgth_switch in out phi phib vdd vss phid phibd
* main nMOS, 50 x 2 um
XMN1 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN2 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN3 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN4 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN5 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN6 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN7 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN8 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN9 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN10 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN11 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN12 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN13 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN14 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN15 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN16 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN17 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN18 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN19 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN20 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN21 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN22 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN23 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN24 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN25 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN26 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN27 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN28 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN29 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN30 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN31 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN32 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN33 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN34 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN35 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN36 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN37 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN38 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN39 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN40 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN41 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN42 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN43 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN44 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN45 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN46 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN47 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN48 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN49 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMN50 in phi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
* main pMOS, 142 x 2 um
XMP1 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP2 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP3 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP4 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP5 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP6 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP7 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP8 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP9 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP10 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP11 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP12 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP13 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP14 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP15 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP16 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP17 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP18 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP19 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP20 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP21 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP22 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP23 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP24 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP25 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP26 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP27 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP28 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP29 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP30 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP31 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP32 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP33 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP34 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP35 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP36 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP37 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP38 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP39 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP40 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP41 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP42 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP43 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP44 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP45 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP46 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP47 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP48 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP49 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP50 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP51 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP52 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP53 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP54 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP55 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP56 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP57 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP58 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP59 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP60 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP61 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP62 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP63 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP64 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP65 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP66 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP67 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP68 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP69 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP70 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP71 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP72 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP73 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP74 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP75 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP76 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP77 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP78 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP79 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP80 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP81 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP82 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP83 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP84 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP85 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP86 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP87 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP88 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP89 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP90 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP91 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP92 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP93 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP94 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP95 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP96 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP97 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP98 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP99 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP100 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP101 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP102 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP103 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP104 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP105 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP106 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP107 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP108 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP109 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP110 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP111 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP112 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP113 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP114 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP115 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP116 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP117 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP118 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP119 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP120 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP121 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP122 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP123 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP124 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP125 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP126 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP127 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP128 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP129 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP130 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP131 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP132 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP133 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP134 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP135 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP136 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP137 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP138 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP139 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP140 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP141 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XMP142 in phib out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
* nMOS dummies, 29 x 2 um
XMND1 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND2 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND3 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND4 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND5 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND6 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND7 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND8 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND9 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND10 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND11 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND12 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND13 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND14 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND15 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND16 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND17 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND18 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND19 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND20 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND21 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND22 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND23 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND24 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND25 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND26 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND27 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND28 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
XMND29 out phibd out vss sky130_fd_pr__nfet_01v8 w=2 l=0.17
* pMOS dummies, 77 x 1.99 um
XMPD1 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD2 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD3 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD4 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD5 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD6 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD7 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD8 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD9 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD10 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD11 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD12 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD13 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD14 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD15 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD16 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD17 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD18 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD19 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD20 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD21 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD22 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD23 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD24 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD25 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD26 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD27 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD28 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD29 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD30 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD31 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD32 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD33 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD34 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD35 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD36 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD37 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD38 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD39 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD40 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD41 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD42 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD43 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD44 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD45 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD46 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD47 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD48 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD49 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD50 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD51 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD52 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD53 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD54 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD55 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD56 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD57 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD58 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD59 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD60 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD61 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD62 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD63 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD64 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD65 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD66 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD67 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD68 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD69 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD70 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD71 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD72 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD73 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD74 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD75 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD76 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
XMPD77 out phid out vdd sky130_fd_pr__pfet_01v8 w=1.99 l=0.25
* finger coupling
CFINGERS in out 4.0781f
.ends tgth_switch
