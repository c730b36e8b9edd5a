* sump and summ (sc2) and inp and inn (ota2) are joined one level up, so a bench can break the loop there
.subckt integ2 vinp vinn vrefp vrefn vcm outp outn sump summ inp inn vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss
xsc vinp vinn vrefp vrefn vcm sump summ outp outn p1 p1b p1d p1db p2 p2b
+ dacp dacpb dacn dacnb rst rstb avdd avss sc2
xota inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota2

* estimated wire loads between the leaves
xw_sump sump avss cparasitic c=8f
xw_summ summ avss cparasitic c=8f
xw_outp outp avss cparasitic c=15f
xw_outn outn avss cparasitic c=15f
.ends integ2
