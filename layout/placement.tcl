# Placement of the core, one row a line from the kit cell row upward
# D is a dummy of the nearest device and T a substrate or well tap. A resistor marked ^ starts
# its string with the first net at the top.

set rows {
    {std  {xpdly0 xisob xiso xeqb xeq xwand xqs xqr xbinv}}
    {res  {xpdlyr}}
    {nmos {T xmws3 xmws2 xmws1 xmlt T xmeqn xmwr1 xmwr2 xmwr3 T}}
    {pmos {T xmpsn xmds1 xmeqp T xmds2 xmprn T}}
    {nmos {T D xml1a xml2a xml2b xml1b D T}}
    {pmos {T D xmx1a xmx2a T xmx2b xmx1b D T}}
    {pmos {T D xmd1a xmd2a xmd1b xmd2b T xmd2c xmd1c xmd2d xmd1d D T}}
    {pmos {T xmks1a xmks1b xmik1a xmik1b xmik1c xmik1d D xmis1a xmis2a T xmis2b xmis1b D xmik2d xmik2c xmik2b xmik2a xmks2b xmks2a T}}
    {nmos {T D xmta xmcta xmtb xmata xmtc xmctb xmtd xmcs T xmbd xmcte xmboff
           T D xmth xmctd xmtg xmatb xmtf xmctc xmte D T}}
    {nmos {T D xmc1a xmc2a xmc2b xmc1b D T}}
    {nmos {T D xma1a xma2a xma2b xma1b D T}}
    {nmos {T D xmi1a xmi2a D T} ring}
    {nmos {T D xmi2b xmi1b D T} ring}
    {pmos {T xmsa1p xmda1p xmsb1p xmdb1p T xmdb2p xmsb2p xmda2p xmsa2p T}}
    {nmos {T xmh1n xmhd1n xmhc1 T xmoeqn T xmhc2 xmhd2n xmh2n T}}
    {pmos {T xmh1p xmhd1p xmoeqp xmhd2p xmh2p T}}
    {pmos {T D xmp1a xmp2a T xmls T xmp2b xmp1b D T}}
    {res  {xrc1 xrz1 xrz2 xrc2}}
    {cap  {xch1 xch2}}
    {pmos {T xmbs T}}
    {res  {xrb0 xrb1 xrb2 xrb3 xrb4 xrb5 xrb6 xrb7}}
}
