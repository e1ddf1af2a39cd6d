* Cell model card without its bfn constant, for the model's parser test
.model fgcell fgdev kcg=0.886 ks=0.076 ktun=0.026 kd=0.012
+ tox=4.23e-9 atun=0.49e-12 afn=1.25e-6
+ effref=2.5e-8 vdcref=3.0 vinj=0.25 effmax=1e-3
