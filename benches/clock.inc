* ============================================================================
* clock.inc  --  8.064 kHz bench clock, every edge listed
* ============================================================================
* Written by scripts/clock_pwl.py; do not edit.
*
* A repeating pulse or PWL source finds its place in the period with a
* floor(), which rounds down at some edges (the 34th at 1/8064 s), so
* ngspice sets no breakpoint at the end of that rising edge and steps across
* it. Listing every corner up to 52 ms avoids the wrap-around. The
* source drives node clock; each bench joins it to the channel's clk.

vclock clock 0 pwl(
+ 0.000000000000e+00 0 2.000000000000e-08 {vdd} 6.200396825397e-05 {vdd} 6.202396825397e-05 0
+ 1.240079365079e-04 0 1.240279365079e-04 {vdd} 1.860119047619e-04 {vdd} 1.860319047619e-04 0
+ 2.480158730159e-04 0 2.480358730159e-04 {vdd} 3.100198412698e-04 {vdd} 3.100398412698e-04 0
+ 3.720238095238e-04 0 3.720438095238e-04 {vdd} 4.340277777778e-04 {vdd} 4.340477777778e-04 0
+ 4.960317460317e-04 0 4.960517460317e-04 {vdd} 5.580357142857e-04 {vdd} 5.580557142857e-04 0
+ 6.200396825397e-04 0 6.200596825397e-04 {vdd} 6.820436507937e-04 {vdd} 6.820636507937e-04 0
+ 7.440476190476e-04 0 7.440676190476e-04 {vdd} 8.060515873016e-04 {vdd} 8.060715873016e-04 0
+ 8.680555555556e-04 0 8.680755555556e-04 {vdd} 9.300595238095e-04 {vdd} 9.300795238095e-04 0
+ 9.920634920635e-04 0 9.920834920635e-04 {vdd} 1.054067460317e-03 {vdd} 1.054087460317e-03 0
+ 1.116071428571e-03 0 1.116091428571e-03 {vdd} 1.178075396825e-03 {vdd} 1.178095396825e-03 0
+ 1.240079365079e-03 0 1.240099365079e-03 {vdd} 1.302083333333e-03 {vdd} 1.302103333333e-03 0
+ 1.364087301587e-03 0 1.364107301587e-03 {vdd} 1.426091269841e-03 {vdd} 1.426111269841e-03 0
+ 1.488095238095e-03 0 1.488115238095e-03 {vdd} 1.550099206349e-03 {vdd} 1.550119206349e-03 0
+ 1.612103174603e-03 0 1.612123174603e-03 {vdd} 1.674107142857e-03 {vdd} 1.674127142857e-03 0
+ 1.736111111111e-03 0 1.736131111111e-03 {vdd} 1.798115079365e-03 {vdd} 1.798135079365e-03 0
+ 1.860119047619e-03 0 1.860139047619e-03 {vdd} 1.922123015873e-03 {vdd} 1.922143015873e-03 0
+ 1.984126984127e-03 0 1.984146984127e-03 {vdd} 2.046130952381e-03 {vdd} 2.046150952381e-03 0
+ 2.108134920635e-03 0 2.108154920635e-03 {vdd} 2.170138888889e-03 {vdd} 2.170158888889e-03 0
+ 2.232142857143e-03 0 2.232162857143e-03 {vdd} 2.294146825397e-03 {vdd} 2.294166825397e-03 0
+ 2.356150793651e-03 0 2.356170793651e-03 {vdd} 2.418154761905e-03 {vdd} 2.418174761905e-03 0
+ 2.480158730159e-03 0 2.480178730159e-03 {vdd} 2.542162698413e-03 {vdd} 2.542182698413e-03 0
+ 2.604166666667e-03 0 2.604186666667e-03 {vdd} 2.666170634921e-03 {vdd} 2.666190634921e-03 0
+ 2.728174603175e-03 0 2.728194603175e-03 {vdd} 2.790178571429e-03 {vdd} 2.790198571429e-03 0
+ 2.852182539683e-03 0 2.852202539683e-03 {vdd} 2.914186507937e-03 {vdd} 2.914206507937e-03 0
+ 2.976190476190e-03 0 2.976210476190e-03 {vdd} 3.038194444444e-03 {vdd} 3.038214444444e-03 0
+ 3.100198412698e-03 0 3.100218412698e-03 {vdd} 3.162202380952e-03 {vdd} 3.162222380952e-03 0
+ 3.224206349206e-03 0 3.224226349206e-03 {vdd} 3.286210317460e-03 {vdd} 3.286230317460e-03 0
+ 3.348214285714e-03 0 3.348234285714e-03 {vdd} 3.410218253968e-03 {vdd} 3.410238253968e-03 0
+ 3.472222222222e-03 0 3.472242222222e-03 {vdd} 3.534226190476e-03 {vdd} 3.534246190476e-03 0
+ 3.596230158730e-03 0 3.596250158730e-03 {vdd} 3.658234126984e-03 {vdd} 3.658254126984e-03 0
+ 3.720238095238e-03 0 3.720258095238e-03 {vdd} 3.782242063492e-03 {vdd} 3.782262063492e-03 0
+ 3.844246031746e-03 0 3.844266031746e-03 {vdd} 3.906250000000e-03 {vdd} 3.906270000000e-03 0
+ 3.968253968254e-03 0 3.968273968254e-03 {vdd} 4.030257936508e-03 {vdd} 4.030277936508e-03 0
+ 4.092261904762e-03 0 4.092281904762e-03 {vdd} 4.154265873016e-03 {vdd} 4.154285873016e-03 0
+ 4.216269841270e-03 0 4.216289841270e-03 {vdd} 4.278273809524e-03 {vdd} 4.278293809524e-03 0
+ 4.340277777778e-03 0 4.340297777778e-03 {vdd} 4.402281746032e-03 {vdd} 4.402301746032e-03 0
+ 4.464285714286e-03 0 4.464305714286e-03 {vdd} 4.526289682540e-03 {vdd} 4.526309682540e-03 0
+ 4.588293650794e-03 0 4.588313650794e-03 {vdd} 4.650297619048e-03 {vdd} 4.650317619048e-03 0
+ 4.712301587302e-03 0 4.712321587302e-03 {vdd} 4.774305555556e-03 {vdd} 4.774325555556e-03 0
+ 4.836309523810e-03 0 4.836329523810e-03 {vdd} 4.898313492063e-03 {vdd} 4.898333492063e-03 0
+ 4.960317460317e-03 0 4.960337460317e-03 {vdd} 5.022321428571e-03 {vdd} 5.022341428571e-03 0
+ 5.084325396825e-03 0 5.084345396825e-03 {vdd} 5.146329365079e-03 {vdd} 5.146349365079e-03 0
+ 5.208333333333e-03 0 5.208353333333e-03 {vdd} 5.270337301587e-03 {vdd} 5.270357301587e-03 0
+ 5.332341269841e-03 0 5.332361269841e-03 {vdd} 5.394345238095e-03 {vdd} 5.394365238095e-03 0
+ 5.456349206349e-03 0 5.456369206349e-03 {vdd} 5.518353174603e-03 {vdd} 5.518373174603e-03 0
+ 5.580357142857e-03 0 5.580377142857e-03 {vdd} 5.642361111111e-03 {vdd} 5.642381111111e-03 0
+ 5.704365079365e-03 0 5.704385079365e-03 {vdd} 5.766369047619e-03 {vdd} 5.766389047619e-03 0
+ 5.828373015873e-03 0 5.828393015873e-03 {vdd} 5.890376984127e-03 {vdd} 5.890396984127e-03 0
+ 5.952380952381e-03 0 5.952400952381e-03 {vdd} 6.014384920635e-03 {vdd} 6.014404920635e-03 0
+ 6.076388888889e-03 0 6.076408888889e-03 {vdd} 6.138392857143e-03 {vdd} 6.138412857143e-03 0
+ 6.200396825397e-03 0 6.200416825397e-03 {vdd} 6.262400793651e-03 {vdd} 6.262420793651e-03 0
+ 6.324404761905e-03 0 6.324424761905e-03 {vdd} 6.386408730159e-03 {vdd} 6.386428730159e-03 0
+ 6.448412698413e-03 0 6.448432698413e-03 {vdd} 6.510416666667e-03 {vdd} 6.510436666667e-03 0
+ 6.572420634921e-03 0 6.572440634921e-03 {vdd} 6.634424603175e-03 {vdd} 6.634444603175e-03 0
+ 6.696428571429e-03 0 6.696448571429e-03 {vdd} 6.758432539683e-03 {vdd} 6.758452539683e-03 0
+ 6.820436507937e-03 0 6.820456507937e-03 {vdd} 6.882440476190e-03 {vdd} 6.882460476190e-03 0
+ 6.944444444444e-03 0 6.944464444444e-03 {vdd} 7.006448412698e-03 {vdd} 7.006468412698e-03 0
+ 7.068452380952e-03 0 7.068472380952e-03 {vdd} 7.130456349206e-03 {vdd} 7.130476349206e-03 0
+ 7.192460317460e-03 0 7.192480317460e-03 {vdd} 7.254464285714e-03 {vdd} 7.254484285714e-03 0
+ 7.316468253968e-03 0 7.316488253968e-03 {vdd} 7.378472222222e-03 {vdd} 7.378492222222e-03 0
+ 7.440476190476e-03 0 7.440496190476e-03 {vdd} 7.502480158730e-03 {vdd} 7.502500158730e-03 0
+ 7.564484126984e-03 0 7.564504126984e-03 {vdd} 7.626488095238e-03 {vdd} 7.626508095238e-03 0
+ 7.688492063492e-03 0 7.688512063492e-03 {vdd} 7.750496031746e-03 {vdd} 7.750516031746e-03 0
+ 7.812500000000e-03 0 7.812520000000e-03 {vdd} 7.874503968254e-03 {vdd} 7.874523968254e-03 0
+ 7.936507936508e-03 0 7.936527936508e-03 {vdd} 7.998511904762e-03 {vdd} 7.998531904762e-03 0
+ 8.060515873016e-03 0 8.060535873016e-03 {vdd} 8.122519841270e-03 {vdd} 8.122539841270e-03 0
+ 8.184523809524e-03 0 8.184543809524e-03 {vdd} 8.246527777778e-03 {vdd} 8.246547777778e-03 0
+ 8.308531746032e-03 0 8.308551746032e-03 {vdd} 8.370535714286e-03 {vdd} 8.370555714286e-03 0
+ 8.432539682540e-03 0 8.432559682540e-03 {vdd} 8.494543650794e-03 {vdd} 8.494563650794e-03 0
+ 8.556547619048e-03 0 8.556567619048e-03 {vdd} 8.618551587302e-03 {vdd} 8.618571587302e-03 0
+ 8.680555555556e-03 0 8.680575555556e-03 {vdd} 8.742559523810e-03 {vdd} 8.742579523810e-03 0
+ 8.804563492063e-03 0 8.804583492063e-03 {vdd} 8.866567460317e-03 {vdd} 8.866587460317e-03 0
+ 8.928571428571e-03 0 8.928591428571e-03 {vdd} 8.990575396825e-03 {vdd} 8.990595396825e-03 0
+ 9.052579365079e-03 0 9.052599365079e-03 {vdd} 9.114583333333e-03 {vdd} 9.114603333333e-03 0
+ 9.176587301587e-03 0 9.176607301587e-03 {vdd} 9.238591269841e-03 {vdd} 9.238611269841e-03 0
+ 9.300595238095e-03 0 9.300615238095e-03 {vdd} 9.362599206349e-03 {vdd} 9.362619206349e-03 0
+ 9.424603174603e-03 0 9.424623174603e-03 {vdd} 9.486607142857e-03 {vdd} 9.486627142857e-03 0
+ 9.548611111111e-03 0 9.548631111111e-03 {vdd} 9.610615079365e-03 {vdd} 9.610635079365e-03 0
+ 9.672619047619e-03 0 9.672639047619e-03 {vdd} 9.734623015873e-03 {vdd} 9.734643015873e-03 0
+ 9.796626984127e-03 0 9.796646984127e-03 {vdd} 9.858630952381e-03 {vdd} 9.858650952381e-03 0
+ 9.920634920635e-03 0 9.920654920635e-03 {vdd} 9.982638888889e-03 {vdd} 9.982658888889e-03 0
+ 1.004464285714e-02 0 1.004466285714e-02 {vdd} 1.010664682540e-02 {vdd} 1.010666682540e-02 0
+ 1.016865079365e-02 0 1.016867079365e-02 {vdd} 1.023065476190e-02 {vdd} 1.023067476190e-02 0
+ 1.029265873016e-02 0 1.029267873016e-02 {vdd} 1.035466269841e-02 {vdd} 1.035468269841e-02 0
+ 1.041666666667e-02 0 1.041668666667e-02 {vdd} 1.047867063492e-02 {vdd} 1.047869063492e-02 0
+ 1.054067460317e-02 0 1.054069460317e-02 {vdd} 1.060267857143e-02 {vdd} 1.060269857143e-02 0
+ 1.066468253968e-02 0 1.066470253968e-02 {vdd} 1.072668650794e-02 {vdd} 1.072670650794e-02 0
+ 1.078869047619e-02 0 1.078871047619e-02 {vdd} 1.085069444444e-02 {vdd} 1.085071444444e-02 0
+ 1.091269841270e-02 0 1.091271841270e-02 {vdd} 1.097470238095e-02 {vdd} 1.097472238095e-02 0
+ 1.103670634921e-02 0 1.103672634921e-02 {vdd} 1.109871031746e-02 {vdd} 1.109873031746e-02 0
+ 1.116071428571e-02 0 1.116073428571e-02 {vdd} 1.122271825397e-02 {vdd} 1.122273825397e-02 0
+ 1.128472222222e-02 0 1.128474222222e-02 {vdd} 1.134672619048e-02 {vdd} 1.134674619048e-02 0
+ 1.140873015873e-02 0 1.140875015873e-02 {vdd} 1.147073412698e-02 {vdd} 1.147075412698e-02 0
+ 1.153273809524e-02 0 1.153275809524e-02 {vdd} 1.159474206349e-02 {vdd} 1.159476206349e-02 0
+ 1.165674603175e-02 0 1.165676603175e-02 {vdd} 1.171875000000e-02 {vdd} 1.171877000000e-02 0
+ 1.178075396825e-02 0 1.178077396825e-02 {vdd} 1.184275793651e-02 {vdd} 1.184277793651e-02 0
+ 1.190476190476e-02 0 1.190478190476e-02 {vdd} 1.196676587302e-02 {vdd} 1.196678587302e-02 0
+ 1.202876984127e-02 0 1.202878984127e-02 {vdd} 1.209077380952e-02 {vdd} 1.209079380952e-02 0
+ 1.215277777778e-02 0 1.215279777778e-02 {vdd} 1.221478174603e-02 {vdd} 1.221480174603e-02 0
+ 1.227678571429e-02 0 1.227680571429e-02 {vdd} 1.233878968254e-02 {vdd} 1.233880968254e-02 0
+ 1.240079365079e-02 0 1.240081365079e-02 {vdd} 1.246279761905e-02 {vdd} 1.246281761905e-02 0
+ 1.252480158730e-02 0 1.252482158730e-02 {vdd} 1.258680555556e-02 {vdd} 1.258682555556e-02 0
+ 1.264880952381e-02 0 1.264882952381e-02 {vdd} 1.271081349206e-02 {vdd} 1.271083349206e-02 0
+ 1.277281746032e-02 0 1.277283746032e-02 {vdd} 1.283482142857e-02 {vdd} 1.283484142857e-02 0
+ 1.289682539683e-02 0 1.289684539683e-02 {vdd} 1.295882936508e-02 {vdd} 1.295884936508e-02 0
+ 1.302083333333e-02 0 1.302085333333e-02 {vdd} 1.308283730159e-02 {vdd} 1.308285730159e-02 0
+ 1.314484126984e-02 0 1.314486126984e-02 {vdd} 1.320684523810e-02 {vdd} 1.320686523810e-02 0
+ 1.326884920635e-02 0 1.326886920635e-02 {vdd} 1.333085317460e-02 {vdd} 1.333087317460e-02 0
+ 1.339285714286e-02 0 1.339287714286e-02 {vdd} 1.345486111111e-02 {vdd} 1.345488111111e-02 0
+ 1.351686507937e-02 0 1.351688507937e-02 {vdd} 1.357886904762e-02 {vdd} 1.357888904762e-02 0
+ 1.364087301587e-02 0 1.364089301587e-02 {vdd} 1.370287698413e-02 {vdd} 1.370289698413e-02 0
+ 1.376488095238e-02 0 1.376490095238e-02 {vdd} 1.382688492063e-02 {vdd} 1.382690492063e-02 0
+ 1.388888888889e-02 0 1.388890888889e-02 {vdd} 1.395089285714e-02 {vdd} 1.395091285714e-02 0
+ 1.401289682540e-02 0 1.401291682540e-02 {vdd} 1.407490079365e-02 {vdd} 1.407492079365e-02 0
+ 1.413690476190e-02 0 1.413692476190e-02 {vdd} 1.419890873016e-02 {vdd} 1.419892873016e-02 0
+ 1.426091269841e-02 0 1.426093269841e-02 {vdd} 1.432291666667e-02 {vdd} 1.432293666667e-02 0
+ 1.438492063492e-02 0 1.438494063492e-02 {vdd} 1.444692460317e-02 {vdd} 1.444694460317e-02 0
+ 1.450892857143e-02 0 1.450894857143e-02 {vdd} 1.457093253968e-02 {vdd} 1.457095253968e-02 0
+ 1.463293650794e-02 0 1.463295650794e-02 {vdd} 1.469494047619e-02 {vdd} 1.469496047619e-02 0
+ 1.475694444444e-02 0 1.475696444444e-02 {vdd} 1.481894841270e-02 {vdd} 1.481896841270e-02 0
+ 1.488095238095e-02 0 1.488097238095e-02 {vdd} 1.494295634921e-02 {vdd} 1.494297634921e-02 0
+ 1.500496031746e-02 0 1.500498031746e-02 {vdd} 1.506696428571e-02 {vdd} 1.506698428571e-02 0
+ 1.512896825397e-02 0 1.512898825397e-02 {vdd} 1.519097222222e-02 {vdd} 1.519099222222e-02 0
+ 1.525297619048e-02 0 1.525299619048e-02 {vdd} 1.531498015873e-02 {vdd} 1.531500015873e-02 0
+ 1.537698412698e-02 0 1.537700412698e-02 {vdd} 1.543898809524e-02 {vdd} 1.543900809524e-02 0
+ 1.550099206349e-02 0 1.550101206349e-02 {vdd} 1.556299603175e-02 {vdd} 1.556301603175e-02 0
+ 1.562500000000e-02 0 1.562502000000e-02 {vdd} 1.568700396825e-02 {vdd} 1.568702396825e-02 0
+ 1.574900793651e-02 0 1.574902793651e-02 {vdd} 1.581101190476e-02 {vdd} 1.581103190476e-02 0
+ 1.587301587302e-02 0 1.587303587302e-02 {vdd} 1.593501984127e-02 {vdd} 1.593503984127e-02 0
+ 1.599702380952e-02 0 1.599704380952e-02 {vdd} 1.605902777778e-02 {vdd} 1.605904777778e-02 0
+ 1.612103174603e-02 0 1.612105174603e-02 {vdd} 1.618303571429e-02 {vdd} 1.618305571429e-02 0
+ 1.624503968254e-02 0 1.624505968254e-02 {vdd} 1.630704365079e-02 {vdd} 1.630706365079e-02 0
+ 1.636904761905e-02 0 1.636906761905e-02 {vdd} 1.643105158730e-02 {vdd} 1.643107158730e-02 0
+ 1.649305555556e-02 0 1.649307555556e-02 {vdd} 1.655505952381e-02 {vdd} 1.655507952381e-02 0
+ 1.661706349206e-02 0 1.661708349206e-02 {vdd} 1.667906746032e-02 {vdd} 1.667908746032e-02 0
+ 1.674107142857e-02 0 1.674109142857e-02 {vdd} 1.680307539683e-02 {vdd} 1.680309539683e-02 0
+ 1.686507936508e-02 0 1.686509936508e-02 {vdd} 1.692708333333e-02 {vdd} 1.692710333333e-02 0
+ 1.698908730159e-02 0 1.698910730159e-02 {vdd} 1.705109126984e-02 {vdd} 1.705111126984e-02 0
+ 1.711309523810e-02 0 1.711311523810e-02 {vdd} 1.717509920635e-02 {vdd} 1.717511920635e-02 0
+ 1.723710317460e-02 0 1.723712317460e-02 {vdd} 1.729910714286e-02 {vdd} 1.729912714286e-02 0
+ 1.736111111111e-02 0 1.736113111111e-02 {vdd} 1.742311507937e-02 {vdd} 1.742313507937e-02 0
+ 1.748511904762e-02 0 1.748513904762e-02 {vdd} 1.754712301587e-02 {vdd} 1.754714301587e-02 0
+ 1.760912698413e-02 0 1.760914698413e-02 {vdd} 1.767113095238e-02 {vdd} 1.767115095238e-02 0
+ 1.773313492063e-02 0 1.773315492063e-02 {vdd} 1.779513888889e-02 {vdd} 1.779515888889e-02 0
+ 1.785714285714e-02 0 1.785716285714e-02 {vdd} 1.791914682540e-02 {vdd} 1.791916682540e-02 0
+ 1.798115079365e-02 0 1.798117079365e-02 {vdd} 1.804315476190e-02 {vdd} 1.804317476190e-02 0
+ 1.810515873016e-02 0 1.810517873016e-02 {vdd} 1.816716269841e-02 {vdd} 1.816718269841e-02 0
+ 1.822916666667e-02 0 1.822918666667e-02 {vdd} 1.829117063492e-02 {vdd} 1.829119063492e-02 0
+ 1.835317460317e-02 0 1.835319460317e-02 {vdd} 1.841517857143e-02 {vdd} 1.841519857143e-02 0
+ 1.847718253968e-02 0 1.847720253968e-02 {vdd} 1.853918650794e-02 {vdd} 1.853920650794e-02 0
+ 1.860119047619e-02 0 1.860121047619e-02 {vdd} 1.866319444444e-02 {vdd} 1.866321444444e-02 0
+ 1.872519841270e-02 0 1.872521841270e-02 {vdd} 1.878720238095e-02 {vdd} 1.878722238095e-02 0
+ 1.884920634921e-02 0 1.884922634921e-02 {vdd} 1.891121031746e-02 {vdd} 1.891123031746e-02 0
+ 1.897321428571e-02 0 1.897323428571e-02 {vdd} 1.903521825397e-02 {vdd} 1.903523825397e-02 0
+ 1.909722222222e-02 0 1.909724222222e-02 {vdd} 1.915922619048e-02 {vdd} 1.915924619048e-02 0
+ 1.922123015873e-02 0 1.922125015873e-02 {vdd} 1.928323412698e-02 {vdd} 1.928325412698e-02 0
+ 1.934523809524e-02 0 1.934525809524e-02 {vdd} 1.940724206349e-02 {vdd} 1.940726206349e-02 0
+ 1.946924603175e-02 0 1.946926603175e-02 {vdd} 1.953125000000e-02 {vdd} 1.953127000000e-02 0
+ 1.959325396825e-02 0 1.959327396825e-02 {vdd} 1.965525793651e-02 {vdd} 1.965527793651e-02 0
+ 1.971726190476e-02 0 1.971728190476e-02 {vdd} 1.977926587302e-02 {vdd} 1.977928587302e-02 0
+ 1.984126984127e-02 0 1.984128984127e-02 {vdd} 1.990327380952e-02 {vdd} 1.990329380952e-02 0
+ 1.996527777778e-02 0 1.996529777778e-02 {vdd} 2.002728174603e-02 {vdd} 2.002730174603e-02 0
+ 2.008928571429e-02 0 2.008930571429e-02 {vdd} 2.015128968254e-02 {vdd} 2.015130968254e-02 0
+ 2.021329365079e-02 0 2.021331365079e-02 {vdd} 2.027529761905e-02 {vdd} 2.027531761905e-02 0
+ 2.033730158730e-02 0 2.033732158730e-02 {vdd} 2.039930555556e-02 {vdd} 2.039932555556e-02 0
+ 2.046130952381e-02 0 2.046132952381e-02 {vdd} 2.052331349206e-02 {vdd} 2.052333349206e-02 0
+ 2.058531746032e-02 0 2.058533746032e-02 {vdd} 2.064732142857e-02 {vdd} 2.064734142857e-02 0
+ 2.070932539683e-02 0 2.070934539683e-02 {vdd} 2.077132936508e-02 {vdd} 2.077134936508e-02 0
+ 2.083333333333e-02 0 2.083335333333e-02 {vdd} 2.089533730159e-02 {vdd} 2.089535730159e-02 0
+ 2.095734126984e-02 0 2.095736126984e-02 {vdd} 2.101934523810e-02 {vdd} 2.101936523810e-02 0
+ 2.108134920635e-02 0 2.108136920635e-02 {vdd} 2.114335317460e-02 {vdd} 2.114337317460e-02 0
+ 2.120535714286e-02 0 2.120537714286e-02 {vdd} 2.126736111111e-02 {vdd} 2.126738111111e-02 0
+ 2.132936507937e-02 0 2.132938507937e-02 {vdd} 2.139136904762e-02 {vdd} 2.139138904762e-02 0
+ 2.145337301587e-02 0 2.145339301587e-02 {vdd} 2.151537698413e-02 {vdd} 2.151539698413e-02 0
+ 2.157738095238e-02 0 2.157740095238e-02 {vdd} 2.163938492063e-02 {vdd} 2.163940492063e-02 0
+ 2.170138888889e-02 0 2.170140888889e-02 {vdd} 2.176339285714e-02 {vdd} 2.176341285714e-02 0
+ 2.182539682540e-02 0 2.182541682540e-02 {vdd} 2.188740079365e-02 {vdd} 2.188742079365e-02 0
+ 2.194940476190e-02 0 2.194942476190e-02 {vdd} 2.201140873016e-02 {vdd} 2.201142873016e-02 0
+ 2.207341269841e-02 0 2.207343269841e-02 {vdd} 2.213541666667e-02 {vdd} 2.213543666667e-02 0
+ 2.219742063492e-02 0 2.219744063492e-02 {vdd} 2.225942460317e-02 {vdd} 2.225944460317e-02 0
+ 2.232142857143e-02 0 2.232144857143e-02 {vdd} 2.238343253968e-02 {vdd} 2.238345253968e-02 0
+ 2.244543650794e-02 0 2.244545650794e-02 {vdd} 2.250744047619e-02 {vdd} 2.250746047619e-02 0
+ 2.256944444444e-02 0 2.256946444444e-02 {vdd} 2.263144841270e-02 {vdd} 2.263146841270e-02 0
+ 2.269345238095e-02 0 2.269347238095e-02 {vdd} 2.275545634921e-02 {vdd} 2.275547634921e-02 0
+ 2.281746031746e-02 0 2.281748031746e-02 {vdd} 2.287946428571e-02 {vdd} 2.287948428571e-02 0
+ 2.294146825397e-02 0 2.294148825397e-02 {vdd} 2.300347222222e-02 {vdd} 2.300349222222e-02 0
+ 2.306547619048e-02 0 2.306549619048e-02 {vdd} 2.312748015873e-02 {vdd} 2.312750015873e-02 0
+ 2.318948412698e-02 0 2.318950412698e-02 {vdd} 2.325148809524e-02 {vdd} 2.325150809524e-02 0
+ 2.331349206349e-02 0 2.331351206349e-02 {vdd} 2.337549603175e-02 {vdd} 2.337551603175e-02 0
+ 2.343750000000e-02 0 2.343752000000e-02 {vdd} 2.349950396825e-02 {vdd} 2.349952396825e-02 0
+ 2.356150793651e-02 0 2.356152793651e-02 {vdd} 2.362351190476e-02 {vdd} 2.362353190476e-02 0
+ 2.368551587302e-02 0 2.368553587302e-02 {vdd} 2.374751984127e-02 {vdd} 2.374753984127e-02 0
+ 2.380952380952e-02 0 2.380954380952e-02 {vdd} 2.387152777778e-02 {vdd} 2.387154777778e-02 0
+ 2.393353174603e-02 0 2.393355174603e-02 {vdd} 2.399553571429e-02 {vdd} 2.399555571429e-02 0
+ 2.405753968254e-02 0 2.405755968254e-02 {vdd} 2.411954365079e-02 {vdd} 2.411956365079e-02 0
+ 2.418154761905e-02 0 2.418156761905e-02 {vdd} 2.424355158730e-02 {vdd} 2.424357158730e-02 0
+ 2.430555555556e-02 0 2.430557555556e-02 {vdd} 2.436755952381e-02 {vdd} 2.436757952381e-02 0
+ 2.442956349206e-02 0 2.442958349206e-02 {vdd} 2.449156746032e-02 {vdd} 2.449158746032e-02 0
+ 2.455357142857e-02 0 2.455359142857e-02 {vdd} 2.461557539683e-02 {vdd} 2.461559539683e-02 0
+ 2.467757936508e-02 0 2.467759936508e-02 {vdd} 2.473958333333e-02 {vdd} 2.473960333333e-02 0
+ 2.480158730159e-02 0 2.480160730159e-02 {vdd} 2.486359126984e-02 {vdd} 2.486361126984e-02 0
+ 2.492559523810e-02 0 2.492561523810e-02 {vdd} 2.498759920635e-02 {vdd} 2.498761920635e-02 0
+ 2.504960317460e-02 0 2.504962317460e-02 {vdd} 2.511160714286e-02 {vdd} 2.511162714286e-02 0
+ 2.517361111111e-02 0 2.517363111111e-02 {vdd} 2.523561507937e-02 {vdd} 2.523563507937e-02 0
+ 2.529761904762e-02 0 2.529763904762e-02 {vdd} 2.535962301587e-02 {vdd} 2.535964301587e-02 0
+ 2.542162698413e-02 0 2.542164698413e-02 {vdd} 2.548363095238e-02 {vdd} 2.548365095238e-02 0
+ 2.554563492063e-02 0 2.554565492063e-02 {vdd} 2.560763888889e-02 {vdd} 2.560765888889e-02 0
+ 2.566964285714e-02 0 2.566966285714e-02 {vdd} 2.573164682540e-02 {vdd} 2.573166682540e-02 0
+ 2.579365079365e-02 0 2.579367079365e-02 {vdd} 2.585565476190e-02 {vdd} 2.585567476190e-02 0
+ 2.591765873016e-02 0 2.591767873016e-02 {vdd} 2.597966269841e-02 {vdd} 2.597968269841e-02 0
+ 2.604166666667e-02 0 2.604168666667e-02 {vdd} 2.610367063492e-02 {vdd} 2.610369063492e-02 0
+ 2.616567460317e-02 0 2.616569460317e-02 {vdd} 2.622767857143e-02 {vdd} 2.622769857143e-02 0
+ 2.628968253968e-02 0 2.628970253968e-02 {vdd} 2.635168650794e-02 {vdd} 2.635170650794e-02 0
+ 2.641369047619e-02 0 2.641371047619e-02 {vdd} 2.647569444444e-02 {vdd} 2.647571444444e-02 0
+ 2.653769841270e-02 0 2.653771841270e-02 {vdd} 2.659970238095e-02 {vdd} 2.659972238095e-02 0
+ 2.666170634921e-02 0 2.666172634921e-02 {vdd} 2.672371031746e-02 {vdd} 2.672373031746e-02 0
+ 2.678571428571e-02 0 2.678573428571e-02 {vdd} 2.684771825397e-02 {vdd} 2.684773825397e-02 0
+ 2.690972222222e-02 0 2.690974222222e-02 {vdd} 2.697172619048e-02 {vdd} 2.697174619048e-02 0
+ 2.703373015873e-02 0 2.703375015873e-02 {vdd} 2.709573412698e-02 {vdd} 2.709575412698e-02 0
+ 2.715773809524e-02 0 2.715775809524e-02 {vdd} 2.721974206349e-02 {vdd} 2.721976206349e-02 0
+ 2.728174603175e-02 0 2.728176603175e-02 {vdd} 2.734375000000e-02 {vdd} 2.734377000000e-02 0
+ 2.740575396825e-02 0 2.740577396825e-02 {vdd} 2.746775793651e-02 {vdd} 2.746777793651e-02 0
+ 2.752976190476e-02 0 2.752978190476e-02 {vdd} 2.759176587302e-02 {vdd} 2.759178587302e-02 0
+ 2.765376984127e-02 0 2.765378984127e-02 {vdd} 2.771577380952e-02 {vdd} 2.771579380952e-02 0
+ 2.777777777778e-02 0 2.777779777778e-02 {vdd} 2.783978174603e-02 {vdd} 2.783980174603e-02 0
+ 2.790178571429e-02 0 2.790180571429e-02 {vdd} 2.796378968254e-02 {vdd} 2.796380968254e-02 0
+ 2.802579365079e-02 0 2.802581365079e-02 {vdd} 2.808779761905e-02 {vdd} 2.808781761905e-02 0
+ 2.814980158730e-02 0 2.814982158730e-02 {vdd} 2.821180555556e-02 {vdd} 2.821182555556e-02 0
+ 2.827380952381e-02 0 2.827382952381e-02 {vdd} 2.833581349206e-02 {vdd} 2.833583349206e-02 0
+ 2.839781746032e-02 0 2.839783746032e-02 {vdd} 2.845982142857e-02 {vdd} 2.845984142857e-02 0
+ 2.852182539683e-02 0 2.852184539683e-02 {vdd} 2.858382936508e-02 {vdd} 2.858384936508e-02 0
+ 2.864583333333e-02 0 2.864585333333e-02 {vdd} 2.870783730159e-02 {vdd} 2.870785730159e-02 0
+ 2.876984126984e-02 0 2.876986126984e-02 {vdd} 2.883184523810e-02 {vdd} 2.883186523810e-02 0
+ 2.889384920635e-02 0 2.889386920635e-02 {vdd} 2.895585317460e-02 {vdd} 2.895587317460e-02 0
+ 2.901785714286e-02 0 2.901787714286e-02 {vdd} 2.907986111111e-02 {vdd} 2.907988111111e-02 0
+ 2.914186507937e-02 0 2.914188507937e-02 {vdd} 2.920386904762e-02 {vdd} 2.920388904762e-02 0
+ 2.926587301587e-02 0 2.926589301587e-02 {vdd} 2.932787698413e-02 {vdd} 2.932789698413e-02 0
+ 2.938988095238e-02 0 2.938990095238e-02 {vdd} 2.945188492063e-02 {vdd} 2.945190492063e-02 0
+ 2.951388888889e-02 0 2.951390888889e-02 {vdd} 2.957589285714e-02 {vdd} 2.957591285714e-02 0
+ 2.963789682540e-02 0 2.963791682540e-02 {vdd} 2.969990079365e-02 {vdd} 2.969992079365e-02 0
+ 2.976190476190e-02 0 2.976192476190e-02 {vdd} 2.982390873016e-02 {vdd} 2.982392873016e-02 0
+ 2.988591269841e-02 0 2.988593269841e-02 {vdd} 2.994791666667e-02 {vdd} 2.994793666667e-02 0
+ 3.000992063492e-02 0 3.000994063492e-02 {vdd} 3.007192460317e-02 {vdd} 3.007194460317e-02 0
+ 3.013392857143e-02 0 3.013394857143e-02 {vdd} 3.019593253968e-02 {vdd} 3.019595253968e-02 0
+ 3.025793650794e-02 0 3.025795650794e-02 {vdd} 3.031994047619e-02 {vdd} 3.031996047619e-02 0
+ 3.038194444444e-02 0 3.038196444444e-02 {vdd} 3.044394841270e-02 {vdd} 3.044396841270e-02 0
+ 3.050595238095e-02 0 3.050597238095e-02 {vdd} 3.056795634921e-02 {vdd} 3.056797634921e-02 0
+ 3.062996031746e-02 0 3.062998031746e-02 {vdd} 3.069196428571e-02 {vdd} 3.069198428571e-02 0
+ 3.075396825397e-02 0 3.075398825397e-02 {vdd} 3.081597222222e-02 {vdd} 3.081599222222e-02 0
+ 3.087797619048e-02 0 3.087799619048e-02 {vdd} 3.093998015873e-02 {vdd} 3.094000015873e-02 0
+ 3.100198412698e-02 0 3.100200412698e-02 {vdd} 3.106398809524e-02 {vdd} 3.106400809524e-02 0
+ 3.112599206349e-02 0 3.112601206349e-02 {vdd} 3.118799603175e-02 {vdd} 3.118801603175e-02 0
+ 3.125000000000e-02 0 3.125002000000e-02 {vdd} 3.131200396825e-02 {vdd} 3.131202396825e-02 0
+ 3.137400793651e-02 0 3.137402793651e-02 {vdd} 3.143601190476e-02 {vdd} 3.143603190476e-02 0
+ 3.149801587302e-02 0 3.149803587302e-02 {vdd} 3.156001984127e-02 {vdd} 3.156003984127e-02 0
+ 3.162202380952e-02 0 3.162204380952e-02 {vdd} 3.168402777778e-02 {vdd} 3.168404777778e-02 0
+ 3.174603174603e-02 0 3.174605174603e-02 {vdd} 3.180803571429e-02 {vdd} 3.180805571429e-02 0
+ 3.187003968254e-02 0 3.187005968254e-02 {vdd} 3.193204365079e-02 {vdd} 3.193206365079e-02 0
+ 3.199404761905e-02 0 3.199406761905e-02 {vdd} 3.205605158730e-02 {vdd} 3.205607158730e-02 0
+ 3.211805555556e-02 0 3.211807555556e-02 {vdd} 3.218005952381e-02 {vdd} 3.218007952381e-02 0
+ 3.224206349206e-02 0 3.224208349206e-02 {vdd} 3.230406746032e-02 {vdd} 3.230408746032e-02 0
+ 3.236607142857e-02 0 3.236609142857e-02 {vdd} 3.242807539683e-02 {vdd} 3.242809539683e-02 0
+ 3.249007936508e-02 0 3.249009936508e-02 {vdd} 3.255208333333e-02 {vdd} 3.255210333333e-02 0
+ 3.261408730159e-02 0 3.261410730159e-02 {vdd} 3.267609126984e-02 {vdd} 3.267611126984e-02 0
+ 3.273809523810e-02 0 3.273811523810e-02 {vdd} 3.280009920635e-02 {vdd} 3.280011920635e-02 0
+ 3.286210317460e-02 0 3.286212317460e-02 {vdd} 3.292410714286e-02 {vdd} 3.292412714286e-02 0
+ 3.298611111111e-02 0 3.298613111111e-02 {vdd} 3.304811507937e-02 {vdd} 3.304813507937e-02 0
+ 3.311011904762e-02 0 3.311013904762e-02 {vdd} 3.317212301587e-02 {vdd} 3.317214301587e-02 0
+ 3.323412698413e-02 0 3.323414698413e-02 {vdd} 3.329613095238e-02 {vdd} 3.329615095238e-02 0
+ 3.335813492063e-02 0 3.335815492063e-02 {vdd} 3.342013888889e-02 {vdd} 3.342015888889e-02 0
+ 3.348214285714e-02 0 3.348216285714e-02 {vdd} 3.354414682540e-02 {vdd} 3.354416682540e-02 0
+ 3.360615079365e-02 0 3.360617079365e-02 {vdd} 3.366815476190e-02 {vdd} 3.366817476190e-02 0
+ 3.373015873016e-02 0 3.373017873016e-02 {vdd} 3.379216269841e-02 {vdd} 3.379218269841e-02 0
+ 3.385416666667e-02 0 3.385418666667e-02 {vdd} 3.391617063492e-02 {vdd} 3.391619063492e-02 0
+ 3.397817460317e-02 0 3.397819460317e-02 {vdd} 3.404017857143e-02 {vdd} 3.404019857143e-02 0
+ 3.410218253968e-02 0 3.410220253968e-02 {vdd} 3.416418650794e-02 {vdd} 3.416420650794e-02 0
+ 3.422619047619e-02 0 3.422621047619e-02 {vdd} 3.428819444444e-02 {vdd} 3.428821444444e-02 0
+ 3.435019841270e-02 0 3.435021841270e-02 {vdd} 3.441220238095e-02 {vdd} 3.441222238095e-02 0
+ 3.447420634921e-02 0 3.447422634921e-02 {vdd} 3.453621031746e-02 {vdd} 3.453623031746e-02 0
+ 3.459821428571e-02 0 3.459823428571e-02 {vdd} 3.466021825397e-02 {vdd} 3.466023825397e-02 0
+ 3.472222222222e-02 0 3.472224222222e-02 {vdd} 3.478422619048e-02 {vdd} 3.478424619048e-02 0
+ 3.484623015873e-02 0 3.484625015873e-02 {vdd} 3.490823412698e-02 {vdd} 3.490825412698e-02 0
+ 3.497023809524e-02 0 3.497025809524e-02 {vdd} 3.503224206349e-02 {vdd} 3.503226206349e-02 0
+ 3.509424603175e-02 0 3.509426603175e-02 {vdd} 3.515625000000e-02 {vdd} 3.515627000000e-02 0
+ 3.521825396825e-02 0 3.521827396825e-02 {vdd} 3.528025793651e-02 {vdd} 3.528027793651e-02 0
+ 3.534226190476e-02 0 3.534228190476e-02 {vdd} 3.540426587302e-02 {vdd} 3.540428587302e-02 0
+ 3.546626984127e-02 0 3.546628984127e-02 {vdd} 3.552827380952e-02 {vdd} 3.552829380952e-02 0
+ 3.559027777778e-02 0 3.559029777778e-02 {vdd} 3.565228174603e-02 {vdd} 3.565230174603e-02 0
+ 3.571428571429e-02 0 3.571430571429e-02 {vdd} 3.577628968254e-02 {vdd} 3.577630968254e-02 0
+ 3.583829365079e-02 0 3.583831365079e-02 {vdd} 3.590029761905e-02 {vdd} 3.590031761905e-02 0
+ 3.596230158730e-02 0 3.596232158730e-02 {vdd} 3.602430555556e-02 {vdd} 3.602432555556e-02 0
+ 3.608630952381e-02 0 3.608632952381e-02 {vdd} 3.614831349206e-02 {vdd} 3.614833349206e-02 0
+ 3.621031746032e-02 0 3.621033746032e-02 {vdd} 3.627232142857e-02 {vdd} 3.627234142857e-02 0
+ 3.633432539683e-02 0 3.633434539683e-02 {vdd} 3.639632936508e-02 {vdd} 3.639634936508e-02 0
+ 3.645833333333e-02 0 3.645835333333e-02 {vdd} 3.652033730159e-02 {vdd} 3.652035730159e-02 0
+ 3.658234126984e-02 0 3.658236126984e-02 {vdd} 3.664434523810e-02 {vdd} 3.664436523810e-02 0
+ 3.670634920635e-02 0 3.670636920635e-02 {vdd} 3.676835317460e-02 {vdd} 3.676837317460e-02 0
+ 3.683035714286e-02 0 3.683037714286e-02 {vdd} 3.689236111111e-02 {vdd} 3.689238111111e-02 0
+ 3.695436507937e-02 0 3.695438507937e-02 {vdd} 3.701636904762e-02 {vdd} 3.701638904762e-02 0
+ 3.707837301587e-02 0 3.707839301587e-02 {vdd} 3.714037698413e-02 {vdd} 3.714039698413e-02 0
+ 3.720238095238e-02 0 3.720240095238e-02 {vdd} 3.726438492063e-02 {vdd} 3.726440492063e-02 0
+ 3.732638888889e-02 0 3.732640888889e-02 {vdd} 3.738839285714e-02 {vdd} 3.738841285714e-02 0
+ 3.745039682540e-02 0 3.745041682540e-02 {vdd} 3.751240079365e-02 {vdd} 3.751242079365e-02 0
+ 3.757440476190e-02 0 3.757442476190e-02 {vdd} 3.763640873016e-02 {vdd} 3.763642873016e-02 0
+ 3.769841269841e-02 0 3.769843269841e-02 {vdd} 3.776041666667e-02 {vdd} 3.776043666667e-02 0
+ 3.782242063492e-02 0 3.782244063492e-02 {vdd} 3.788442460317e-02 {vdd} 3.788444460317e-02 0
+ 3.794642857143e-02 0 3.794644857143e-02 {vdd} 3.800843253968e-02 {vdd} 3.800845253968e-02 0
+ 3.807043650794e-02 0 3.807045650794e-02 {vdd} 3.813244047619e-02 {vdd} 3.813246047619e-02 0
+ 3.819444444444e-02 0 3.819446444444e-02 {vdd} 3.825644841270e-02 {vdd} 3.825646841270e-02 0
+ 3.831845238095e-02 0 3.831847238095e-02 {vdd} 3.838045634921e-02 {vdd} 3.838047634921e-02 0
+ 3.844246031746e-02 0 3.844248031746e-02 {vdd} 3.850446428571e-02 {vdd} 3.850448428571e-02 0
+ 3.856646825397e-02 0 3.856648825397e-02 {vdd} 3.862847222222e-02 {vdd} 3.862849222222e-02 0
+ 3.869047619048e-02 0 3.869049619048e-02 {vdd} 3.875248015873e-02 {vdd} 3.875250015873e-02 0
+ 3.881448412698e-02 0 3.881450412698e-02 {vdd} 3.887648809524e-02 {vdd} 3.887650809524e-02 0
+ 3.893849206349e-02 0 3.893851206349e-02 {vdd} 3.900049603175e-02 {vdd} 3.900051603175e-02 0
+ 3.906250000000e-02 0 3.906252000000e-02 {vdd} 3.912450396825e-02 {vdd} 3.912452396825e-02 0
+ 3.918650793651e-02 0 3.918652793651e-02 {vdd} 3.924851190476e-02 {vdd} 3.924853190476e-02 0
+ 3.931051587302e-02 0 3.931053587302e-02 {vdd} 3.937251984127e-02 {vdd} 3.937253984127e-02 0
+ 3.943452380952e-02 0 3.943454380952e-02 {vdd} 3.949652777778e-02 {vdd} 3.949654777778e-02 0
+ 3.955853174603e-02 0 3.955855174603e-02 {vdd} 3.962053571429e-02 {vdd} 3.962055571429e-02 0
+ 3.968253968254e-02 0 3.968255968254e-02 {vdd} 3.974454365079e-02 {vdd} 3.974456365079e-02 0
+ 3.980654761905e-02 0 3.980656761905e-02 {vdd} 3.986855158730e-02 {vdd} 3.986857158730e-02 0
+ 3.993055555556e-02 0 3.993057555556e-02 {vdd} 3.999255952381e-02 {vdd} 3.999257952381e-02 0
+ 4.005456349206e-02 0 4.005458349206e-02 {vdd} 4.011656746032e-02 {vdd} 4.011658746032e-02 0
+ 4.017857142857e-02 0 4.017859142857e-02 {vdd} 4.024057539683e-02 {vdd} 4.024059539683e-02 0
+ 4.030257936508e-02 0 4.030259936508e-02 {vdd} 4.036458333333e-02 {vdd} 4.036460333333e-02 0
+ 4.042658730159e-02 0 4.042660730159e-02 {vdd} 4.048859126984e-02 {vdd} 4.048861126984e-02 0
+ 4.055059523810e-02 0 4.055061523810e-02 {vdd} 4.061259920635e-02 {vdd} 4.061261920635e-02 0
+ 4.067460317460e-02 0 4.067462317460e-02 {vdd} 4.073660714286e-02 {vdd} 4.073662714286e-02 0
+ 4.079861111111e-02 0 4.079863111111e-02 {vdd} 4.086061507937e-02 {vdd} 4.086063507937e-02 0
+ 4.092261904762e-02 0 4.092263904762e-02 {vdd} 4.098462301587e-02 {vdd} 4.098464301587e-02 0
+ 4.104662698413e-02 0 4.104664698413e-02 {vdd} 4.110863095238e-02 {vdd} 4.110865095238e-02 0
+ 4.117063492063e-02 0 4.117065492063e-02 {vdd} 4.123263888889e-02 {vdd} 4.123265888889e-02 0
+ 4.129464285714e-02 0 4.129466285714e-02 {vdd} 4.135664682540e-02 {vdd} 4.135666682540e-02 0
+ 4.141865079365e-02 0 4.141867079365e-02 {vdd} 4.148065476190e-02 {vdd} 4.148067476190e-02 0
+ 4.154265873016e-02 0 4.154267873016e-02 {vdd} 4.160466269841e-02 {vdd} 4.160468269841e-02 0
+ 4.166666666667e-02 0 4.166668666667e-02 {vdd} 4.172867063492e-02 {vdd} 4.172869063492e-02 0
+ 4.179067460317e-02 0 4.179069460317e-02 {vdd} 4.185267857143e-02 {vdd} 4.185269857143e-02 0
+ 4.191468253968e-02 0 4.191470253968e-02 {vdd} 4.197668650794e-02 {vdd} 4.197670650794e-02 0
+ 4.203869047619e-02 0 4.203871047619e-02 {vdd} 4.210069444444e-02 {vdd} 4.210071444444e-02 0
+ 4.216269841270e-02 0 4.216271841270e-02 {vdd} 4.222470238095e-02 {vdd} 4.222472238095e-02 0
+ 4.228670634921e-02 0 4.228672634921e-02 {vdd} 4.234871031746e-02 {vdd} 4.234873031746e-02 0
+ 4.241071428571e-02 0 4.241073428571e-02 {vdd} 4.247271825397e-02 {vdd} 4.247273825397e-02 0
+ 4.253472222222e-02 0 4.253474222222e-02 {vdd} 4.259672619048e-02 {vdd} 4.259674619048e-02 0
+ 4.265873015873e-02 0 4.265875015873e-02 {vdd} 4.272073412698e-02 {vdd} 4.272075412698e-02 0
+ 4.278273809524e-02 0 4.278275809524e-02 {vdd} 4.284474206349e-02 {vdd} 4.284476206349e-02 0
+ 4.290674603175e-02 0 4.290676603175e-02 {vdd} 4.296875000000e-02 {vdd} 4.296877000000e-02 0
+ 4.303075396825e-02 0 4.303077396825e-02 {vdd} 4.309275793651e-02 {vdd} 4.309277793651e-02 0
+ 4.315476190476e-02 0 4.315478190476e-02 {vdd} 4.321676587302e-02 {vdd} 4.321678587302e-02 0
+ 4.327876984127e-02 0 4.327878984127e-02 {vdd} 4.334077380952e-02 {vdd} 4.334079380952e-02 0
+ 4.340277777778e-02 0 4.340279777778e-02 {vdd} 4.346478174603e-02 {vdd} 4.346480174603e-02 0
+ 4.352678571429e-02 0 4.352680571429e-02 {vdd} 4.358878968254e-02 {vdd} 4.358880968254e-02 0
+ 4.365079365079e-02 0 4.365081365079e-02 {vdd} 4.371279761905e-02 {vdd} 4.371281761905e-02 0
+ 4.377480158730e-02 0 4.377482158730e-02 {vdd} 4.383680555556e-02 {vdd} 4.383682555556e-02 0
+ 4.389880952381e-02 0 4.389882952381e-02 {vdd} 4.396081349206e-02 {vdd} 4.396083349206e-02 0
+ 4.402281746032e-02 0 4.402283746032e-02 {vdd} 4.408482142857e-02 {vdd} 4.408484142857e-02 0
+ 4.414682539683e-02 0 4.414684539683e-02 {vdd} 4.420882936508e-02 {vdd} 4.420884936508e-02 0
+ 4.427083333333e-02 0 4.427085333333e-02 {vdd} 4.433283730159e-02 {vdd} 4.433285730159e-02 0
+ 4.439484126984e-02 0 4.439486126984e-02 {vdd} 4.445684523810e-02 {vdd} 4.445686523810e-02 0
+ 4.451884920635e-02 0 4.451886920635e-02 {vdd} 4.458085317460e-02 {vdd} 4.458087317460e-02 0
+ 4.464285714286e-02 0 4.464287714286e-02 {vdd} 4.470486111111e-02 {vdd} 4.470488111111e-02 0
+ 4.476686507937e-02 0 4.476688507937e-02 {vdd} 4.482886904762e-02 {vdd} 4.482888904762e-02 0
+ 4.489087301587e-02 0 4.489089301587e-02 {vdd} 4.495287698413e-02 {vdd} 4.495289698413e-02 0
+ 4.501488095238e-02 0 4.501490095238e-02 {vdd} 4.507688492063e-02 {vdd} 4.507690492063e-02 0
+ 4.513888888889e-02 0 4.513890888889e-02 {vdd} 4.520089285714e-02 {vdd} 4.520091285714e-02 0
+ 4.526289682540e-02 0 4.526291682540e-02 {vdd} 4.532490079365e-02 {vdd} 4.532492079365e-02 0
+ 4.538690476190e-02 0 4.538692476190e-02 {vdd} 4.544890873016e-02 {vdd} 4.544892873016e-02 0
+ 4.551091269841e-02 0 4.551093269841e-02 {vdd} 4.557291666667e-02 {vdd} 4.557293666667e-02 0
+ 4.563492063492e-02 0 4.563494063492e-02 {vdd} 4.569692460317e-02 {vdd} 4.569694460317e-02 0
+ 4.575892857143e-02 0 4.575894857143e-02 {vdd} 4.582093253968e-02 {vdd} 4.582095253968e-02 0
+ 4.588293650794e-02 0 4.588295650794e-02 {vdd} 4.594494047619e-02 {vdd} 4.594496047619e-02 0
+ 4.600694444444e-02 0 4.600696444444e-02 {vdd} 4.606894841270e-02 {vdd} 4.606896841270e-02 0
+ 4.613095238095e-02 0 4.613097238095e-02 {vdd} 4.619295634921e-02 {vdd} 4.619297634921e-02 0
+ 4.625496031746e-02 0 4.625498031746e-02 {vdd} 4.631696428571e-02 {vdd} 4.631698428571e-02 0
+ 4.637896825397e-02 0 4.637898825397e-02 {vdd} 4.644097222222e-02 {vdd} 4.644099222222e-02 0
+ 4.650297619048e-02 0 4.650299619048e-02 {vdd} 4.656498015873e-02 {vdd} 4.656500015873e-02 0
+ 4.662698412698e-02 0 4.662700412698e-02 {vdd} 4.668898809524e-02 {vdd} 4.668900809524e-02 0
+ 4.675099206349e-02 0 4.675101206349e-02 {vdd} 4.681299603175e-02 {vdd} 4.681301603175e-02 0
+ 4.687500000000e-02 0 4.687502000000e-02 {vdd} 4.693700396825e-02 {vdd} 4.693702396825e-02 0
+ 4.699900793651e-02 0 4.699902793651e-02 {vdd} 4.706101190476e-02 {vdd} 4.706103190476e-02 0
+ 4.712301587302e-02 0 4.712303587302e-02 {vdd} 4.718501984127e-02 {vdd} 4.718503984127e-02 0
+ 4.724702380952e-02 0 4.724704380952e-02 {vdd} 4.730902777778e-02 {vdd} 4.730904777778e-02 0
+ 4.737103174603e-02 0 4.737105174603e-02 {vdd} 4.743303571429e-02 {vdd} 4.743305571429e-02 0
+ 4.749503968254e-02 0 4.749505968254e-02 {vdd} 4.755704365079e-02 {vdd} 4.755706365079e-02 0
+ 4.761904761905e-02 0 4.761906761905e-02 {vdd} 4.768105158730e-02 {vdd} 4.768107158730e-02 0
+ 4.774305555556e-02 0 4.774307555556e-02 {vdd} 4.780505952381e-02 {vdd} 4.780507952381e-02 0
+ 4.786706349206e-02 0 4.786708349206e-02 {vdd} 4.792906746032e-02 {vdd} 4.792908746032e-02 0
+ 4.799107142857e-02 0 4.799109142857e-02 {vdd} 4.805307539683e-02 {vdd} 4.805309539683e-02 0
+ 4.811507936508e-02 0 4.811509936508e-02 {vdd} 4.817708333333e-02 {vdd} 4.817710333333e-02 0
+ 4.823908730159e-02 0 4.823910730159e-02 {vdd} 4.830109126984e-02 {vdd} 4.830111126984e-02 0
+ 4.836309523810e-02 0 4.836311523810e-02 {vdd} 4.842509920635e-02 {vdd} 4.842511920635e-02 0
+ 4.848710317460e-02 0 4.848712317460e-02 {vdd} 4.854910714286e-02 {vdd} 4.854912714286e-02 0
+ 4.861111111111e-02 0 4.861113111111e-02 {vdd} 4.867311507937e-02 {vdd} 4.867313507937e-02 0
+ 4.873511904762e-02 0 4.873513904762e-02 {vdd} 4.879712301587e-02 {vdd} 4.879714301587e-02 0
+ 4.885912698413e-02 0 4.885914698413e-02 {vdd} 4.892113095238e-02 {vdd} 4.892115095238e-02 0
+ 4.898313492063e-02 0 4.898315492063e-02 {vdd} 4.904513888889e-02 {vdd} 4.904515888889e-02 0
+ 4.910714285714e-02 0 4.910716285714e-02 {vdd} 4.916914682540e-02 {vdd} 4.916916682540e-02 0
+ 4.923115079365e-02 0 4.923117079365e-02 {vdd} 4.929315476190e-02 {vdd} 4.929317476190e-02 0
+ 4.935515873016e-02 0 4.935517873016e-02 {vdd} 4.941716269841e-02 {vdd} 4.941718269841e-02 0
+ 4.947916666667e-02 0 4.947918666667e-02 {vdd} 4.954117063492e-02 {vdd} 4.954119063492e-02 0
+ 4.960317460317e-02 0 4.960319460317e-02 {vdd} 4.966517857143e-02 {vdd} 4.966519857143e-02 0
+ 4.972718253968e-02 0 4.972720253968e-02 {vdd} 4.978918650794e-02 {vdd} 4.978920650794e-02 0
+ 4.985119047619e-02 0 4.985121047619e-02 {vdd} 4.991319444444e-02 {vdd} 4.991321444444e-02 0
+ 4.997519841270e-02 0 4.997521841270e-02 {vdd} 5.003720238095e-02 {vdd} 5.003722238095e-02 0
+ 5.009920634921e-02 0 5.009922634921e-02 {vdd} 5.016121031746e-02 {vdd} 5.016123031746e-02 0
+ 5.022321428571e-02 0 5.022323428571e-02 {vdd} 5.028521825397e-02 {vdd} 5.028523825397e-02 0
+ 5.034722222222e-02 0 5.034724222222e-02 {vdd} 5.040922619048e-02 {vdd} 5.040924619048e-02 0
+ 5.047123015873e-02 0 5.047125015873e-02 {vdd} 5.053323412698e-02 {vdd} 5.053325412698e-02 0
+ 5.059523809524e-02 0 5.059525809524e-02 {vdd} 5.065724206349e-02 {vdd} 5.065726206349e-02 0
+ 5.071924603175e-02 0 5.071926603175e-02 {vdd} 5.078125000000e-02 {vdd} 5.078127000000e-02 0
+ 5.084325396825e-02 0 5.084327396825e-02 {vdd} 5.090525793651e-02 {vdd} 5.090527793651e-02 0
+ 5.096726190476e-02 0 5.096728190476e-02 {vdd} 5.102926587302e-02 {vdd} 5.102928587302e-02 0
+ 5.109126984127e-02 0 5.109128984127e-02 {vdd} 5.115327380952e-02 {vdd} 5.115329380952e-02 0
+ 5.121527777778e-02 0 5.121529777778e-02 {vdd} 5.127728174603e-02 {vdd} 5.127730174603e-02 0
+ 5.133928571429e-02 0 5.133930571429e-02 {vdd} 5.140128968254e-02 {vdd} 5.140130968254e-02 0
+ 5.146329365079e-02 0 5.146331365079e-02 {vdd} 5.152529761905e-02 {vdd} 5.152531761905e-02 0
+ 5.158730158730e-02 0 5.158732158730e-02 {vdd} 5.164930555556e-02 {vdd} 5.164932555556e-02 0
+ 5.171130952381e-02 0 5.171132952381e-02 {vdd} 5.177331349206e-02 {vdd} 5.177333349206e-02 0
+ 5.183531746032e-02 0 5.183533746032e-02 {vdd} 5.189732142857e-02 {vdd} 5.189734142857e-02 0
+ 5.195932539683e-02 0 5.195934539683e-02 {vdd} 5.202132936508e-02 {vdd} 5.202134936508e-02 0
+ )
