* two tail fingers on pieces of avss, a split input pair, a shorted dummy and a wired output
.subckt cell avdd avss inp out ibn
X0 avss__a1xt0 ibn__a2xt0 tail__a3xt0 avss__a1xt9 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X1 tail__a3xt1 ibn__a2xt1 avss__a1xt1 avss__a1xt9 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X2 out__a4xt0 inp__a5xt0 tail__a3xt2 avss__a1xt9 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u
X3 tail__a3xt3 inp__a5xt1 out__a4xt1 avss__a1xt9 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u
X4 avss__a1xt2 avss__a1xt3 avss__a1xt4 avss__a1xt9 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X5 out__a4xt2 avdd avss rppd l=25.6u w=1u
Rw0 avss avss__a1xt0 2.5
Rw1 avss avss__a1xt1 5.0
Rw2 avss__a1xt0 avss__a1xt9 1.0
Rw3 ibn ibn__a2xt0 4.0
Rw4 ibn__a2xt0 ibn__a2xt1 4.0
Rw5 tail__a3xt0 tail__a3xt1 3.0
Rw6 tail__a3xt1 tail__a3xt2 3.0
Rw7 tail__a3xt2 tail__a3xt3 3.0
Rw8 out out__a4xt0 7.0
Rw9 out__a4xt0 out__a4xt1 7.0
Rw10 out__a4xt1 out__a4xt2 7.0
Rw11 inp inp__a5xt0 1.0
Rw12 inp__a5xt0 inp__a5xt1 1.0
C0 out__a4xt0 out__a4xt1 1f
C1 out__a4xt1 0 2f
C2 tail__a3xt0 avss__a1xt0 3f
.ends cell
