* Trim code from its parameter

Vcode0 code0 0 {code > 0 ? vdd : 0}
Vcode1 code1 0 {code > 1 ? vdd : 0}
Vcode2 code2 0 {code > 2 ? vdd : 0}
Vcode3 code3 0 {code > 3 ? vdd : 0}
Vcode4 code4 0 {code > 4 ? vdd : 0}
Vcode5 code5 0 {code > 5 ? vdd : 0}
Vcode6 code6 0 {code > 6 ? vdd : 0}
Vcode7 code7 0 {code > 7 ? vdd : 0}
Vcode8 code8 0 {code > 8 ? vdd : 0}
Vcode9 code9 0 {code > 9 ? vdd : 0}
Vcode10 code10 0 {code > 10 ? vdd : 0}
Vcode11 code11 0 {code > 11 ? vdd : 0}
Vcode12 code12 0 {code > 12 ? vdd : 0}
Vcode13 code13 0 {code > 13 ? vdd : 0}
Vcode14 code14 0 {code > 14 ? vdd : 0}
Vcode15 code15 0 {code > 15 ? vdd : 0}
Vcode16 code16 0 {code > 16 ? vdd : 0}
Vcode17 code17 0 {code > 17 ? vdd : 0}
Vcode18 code18 0 {code > 18 ? vdd : 0}
Vcode19 code19 0 {code > 19 ? vdd : 0}
Vcode20 code20 0 {code > 20 ? vdd : 0}
Vcode21 code21 0 {code > 21 ? vdd : 0}
Vcode22 code22 0 {code > 22 ? vdd : 0}
Vcode23 code23 0 {code > 23 ? vdd : 0}
Vcode24 code24 0 {code > 24 ? vdd : 0}
Vcode25 code25 0 {code > 25 ? vdd : 0}
Vcode26 code26 0 {code > 26 ? vdd : 0}
Vcode27 code27 0 {code > 27 ? vdd : 0}
Vcode28 code28 0 {code > 28 ? vdd : 0}
Vcode29 code29 0 {code > 29 ? vdd : 0}
Vcode30 code30 0 {code > 30 ? vdd : 0}
Vcode31 code31 0 {code > 31 ? vdd : 0}
Vcode32 code32 0 {code > 32 ? vdd : 0}
Vcode33 code33 0 {code > 33 ? vdd : 0}
Vcode34 code34 0 {code > 34 ? vdd : 0}
Vcode35 code35 0 {code > 35 ? vdd : 0}
Vcode36 code36 0 {code > 36 ? vdd : 0}
Vcode37 code37 0 {code > 37 ? vdd : 0}
Vcode38 code38 0 {code > 38 ? vdd : 0}
Vcode39 code39 0 {code > 39 ? vdd : 0}
Vcode40 code40 0 {code > 40 ? vdd : 0}
Vcode41 code41 0 {code > 41 ? vdd : 0}
Vcode42 code42 0 {code > 42 ? vdd : 0}
Vcode43 code43 0 {code > 43 ? vdd : 0}
Vcode44 code44 0 {code > 44 ? vdd : 0}
Vcode45 code45 0 {code > 45 ? vdd : 0}
Vcode46 code46 0 {code > 46 ? vdd : 0}
Vcode47 code47 0 {code > 47 ? vdd : 0}
Vcode48 code48 0 {code > 48 ? vdd : 0}
Vcode49 code49 0 {code > 49 ? vdd : 0}
Vcode50 code50 0 {code > 50 ? vdd : 0}
Vcode51 code51 0 {code > 51 ? vdd : 0}
Vcode52 code52 0 {code > 52 ? vdd : 0}
Vcode53 code53 0 {code > 53 ? vdd : 0}
Vcode54 code54 0 {code > 54 ? vdd : 0}
Vcode55 code55 0 {code > 55 ? vdd : 0}
Vcode56 code56 0 {code > 56 ? vdd : 0}
Vcode57 code57 0 {code > 57 ? vdd : 0}
Vcode58 code58 0 {code > 58 ? vdd : 0}
Vcode59 code59 0 {code > 59 ? vdd : 0}
Vcode60 code60 0 {code > 60 ? vdd : 0}
Vcode61 code61 0 {code > 61 ? vdd : 0}
Vcode62 code62 0 {code > 62 ? vdd : 0}
