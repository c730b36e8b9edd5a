* sump and summ (sc1) and inp and inn (ota1) are joined one level up, so a bench can break the loop there
.subckt integ1 vinp vinn vrefp vrefn vcm outp outn sump summ inp inn vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss
xsc vinp vinn vrefp vrefn vcm sump summ outp outn p1 p1b p1d p1db p2 p2b
+ dacp dacpb dacn dacnb rst rstb avdd avss sc1
xota inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota1

* estimated wire loads between the leaves
xw_sump sump avss cparasitic c=15f
xw_summ summ avss cparasitic c=15f
xw_outp outp avss cparasitic c=25f
xw_outn outn avss cparasitic c=25f
.ends integ1
