* ------------------------------------------------------------------------------
* idac_coarse_model.spice    behavioural stand-in for the coarse DAC
* ------------------------------------------------------------------------------
* Written by bench/standins/make_idac_model.py. The B-sources hang on an inner supply
* node, because ngspice renames a B-source's node that is called like a deck
* parameter (the top-level VDD against the parameter vdd).
.subckt idac_coarse_model
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24
+ T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46
+ T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68
+ T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90
+ T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110
+ T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ EN VBP VBPC VCTRL VSUP VSS
Rsupply VSUP    supply 1
.param istatic=40u iunit=1.3u
Bon     enable     VSS V = 0.5*(1+tanh((v(EN,VSS)-0.9)/0.05))
Bstatic supply  VCTRL I = istatic*v(enable)
B0      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T0,VSS)-0.9)/0.05))
B1      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T1,VSS)-0.9)/0.05))
B2      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T2,VSS)-0.9)/0.05))
B3      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T3,VSS)-0.9)/0.05))
B4      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T4,VSS)-0.9)/0.05))
B5      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T5,VSS)-0.9)/0.05))
B6      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T6,VSS)-0.9)/0.05))
B7      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T7,VSS)-0.9)/0.05))
B8      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T8,VSS)-0.9)/0.05))
B9      supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T9,VSS)-0.9)/0.05))
B10     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T10,VSS)-0.9)/0.05))
B11     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T11,VSS)-0.9)/0.05))
B12     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T12,VSS)-0.9)/0.05))
B13     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T13,VSS)-0.9)/0.05))
B14     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T14,VSS)-0.9)/0.05))
B15     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T15,VSS)-0.9)/0.05))
B16     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T16,VSS)-0.9)/0.05))
B17     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T17,VSS)-0.9)/0.05))
B18     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T18,VSS)-0.9)/0.05))
B19     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T19,VSS)-0.9)/0.05))
B20     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T20,VSS)-0.9)/0.05))
B21     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T21,VSS)-0.9)/0.05))
B22     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T22,VSS)-0.9)/0.05))
B23     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T23,VSS)-0.9)/0.05))
B24     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T24,VSS)-0.9)/0.05))
B25     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T25,VSS)-0.9)/0.05))
B26     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T26,VSS)-0.9)/0.05))
B27     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T27,VSS)-0.9)/0.05))
B28     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T28,VSS)-0.9)/0.05))
B29     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T29,VSS)-0.9)/0.05))
B30     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T30,VSS)-0.9)/0.05))
B31     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T31,VSS)-0.9)/0.05))
B32     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T32,VSS)-0.9)/0.05))
B33     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T33,VSS)-0.9)/0.05))
B34     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T34,VSS)-0.9)/0.05))
B35     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T35,VSS)-0.9)/0.05))
B36     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T36,VSS)-0.9)/0.05))
B37     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T37,VSS)-0.9)/0.05))
B38     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T38,VSS)-0.9)/0.05))
B39     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T39,VSS)-0.9)/0.05))
B40     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T40,VSS)-0.9)/0.05))
B41     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T41,VSS)-0.9)/0.05))
B42     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T42,VSS)-0.9)/0.05))
B43     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T43,VSS)-0.9)/0.05))
B44     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T44,VSS)-0.9)/0.05))
B45     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T45,VSS)-0.9)/0.05))
B46     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T46,VSS)-0.9)/0.05))
B47     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T47,VSS)-0.9)/0.05))
B48     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T48,VSS)-0.9)/0.05))
B49     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T49,VSS)-0.9)/0.05))
B50     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T50,VSS)-0.9)/0.05))
B51     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T51,VSS)-0.9)/0.05))
B52     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T52,VSS)-0.9)/0.05))
B53     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T53,VSS)-0.9)/0.05))
B54     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T54,VSS)-0.9)/0.05))
B55     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T55,VSS)-0.9)/0.05))
B56     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T56,VSS)-0.9)/0.05))
B57     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T57,VSS)-0.9)/0.05))
B58     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T58,VSS)-0.9)/0.05))
B59     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T59,VSS)-0.9)/0.05))
B60     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T60,VSS)-0.9)/0.05))
B61     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T61,VSS)-0.9)/0.05))
B62     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T62,VSS)-0.9)/0.05))
B63     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T63,VSS)-0.9)/0.05))
B64     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T64,VSS)-0.9)/0.05))
B65     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T65,VSS)-0.9)/0.05))
B66     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T66,VSS)-0.9)/0.05))
B67     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T67,VSS)-0.9)/0.05))
B68     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T68,VSS)-0.9)/0.05))
B69     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T69,VSS)-0.9)/0.05))
B70     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T70,VSS)-0.9)/0.05))
B71     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T71,VSS)-0.9)/0.05))
B72     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T72,VSS)-0.9)/0.05))
B73     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T73,VSS)-0.9)/0.05))
B74     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T74,VSS)-0.9)/0.05))
B75     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T75,VSS)-0.9)/0.05))
B76     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T76,VSS)-0.9)/0.05))
B77     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T77,VSS)-0.9)/0.05))
B78     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T78,VSS)-0.9)/0.05))
B79     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T79,VSS)-0.9)/0.05))
B80     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T80,VSS)-0.9)/0.05))
B81     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T81,VSS)-0.9)/0.05))
B82     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T82,VSS)-0.9)/0.05))
B83     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T83,VSS)-0.9)/0.05))
B84     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T84,VSS)-0.9)/0.05))
B85     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T85,VSS)-0.9)/0.05))
B86     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T86,VSS)-0.9)/0.05))
B87     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T87,VSS)-0.9)/0.05))
B88     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T88,VSS)-0.9)/0.05))
B89     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T89,VSS)-0.9)/0.05))
B90     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T90,VSS)-0.9)/0.05))
B91     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T91,VSS)-0.9)/0.05))
B92     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T92,VSS)-0.9)/0.05))
B93     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T93,VSS)-0.9)/0.05))
B94     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T94,VSS)-0.9)/0.05))
B95     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T95,VSS)-0.9)/0.05))
B96     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T96,VSS)-0.9)/0.05))
B97     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T97,VSS)-0.9)/0.05))
B98     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T98,VSS)-0.9)/0.05))
B99     supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T99,VSS)-0.9)/0.05))
B100    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T100,VSS)-0.9)/0.05))
B101    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T101,VSS)-0.9)/0.05))
B102    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T102,VSS)-0.9)/0.05))
B103    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T103,VSS)-0.9)/0.05))
B104    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T104,VSS)-0.9)/0.05))
B105    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T105,VSS)-0.9)/0.05))
B106    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T106,VSS)-0.9)/0.05))
B107    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T107,VSS)-0.9)/0.05))
B108    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T108,VSS)-0.9)/0.05))
B109    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T109,VSS)-0.9)/0.05))
B110    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T110,VSS)-0.9)/0.05))
B111    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T111,VSS)-0.9)/0.05))
B112    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T112,VSS)-0.9)/0.05))
B113    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T113,VSS)-0.9)/0.05))
B114    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T114,VSS)-0.9)/0.05))
B115    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T115,VSS)-0.9)/0.05))
B116    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T116,VSS)-0.9)/0.05))
B117    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T117,VSS)-0.9)/0.05))
B118    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T118,VSS)-0.9)/0.05))
B119    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T119,VSS)-0.9)/0.05))
B120    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T120,VSS)-0.9)/0.05))
B121    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T121,VSS)-0.9)/0.05))
B122    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T122,VSS)-0.9)/0.05))
B123    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T123,VSS)-0.9)/0.05))
B124    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T124,VSS)-0.9)/0.05))
B125    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T125,VSS)-0.9)/0.05))
B126    supply  VCTRL I = iunit*v(enable)*0.5*(1+tanh((v(T126,VSS)-0.9)/0.05))
.ends idac_coarse_model
