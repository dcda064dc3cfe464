* trim code held at mid-scale through 1 kohm drivers, comparator idle
vcode5 codesrc5 vss {vdd}
rcode5 codesrc5 code5 1k
vcode4 codesrc4 vss 0
rcode4 codesrc4 code4 1k
vcode3 codesrc3 vss 0
rcode3 codesrc3 code3 1k
vcode2 codesrc2 vss 0
rcode2 codesrc2 code2 1k
vcode1 codesrc1 vss 0
rcode1 codesrc1 code1 1k
vcode0 codesrc0 vss 0
rcode0 codesrc0 code0 1k
rhalf half vss 1k
rcompare compare vss 1k
rswap swap vss 1k
