* saunify input select of integrator 1: the bridge, or a production test level
.subckt saunify_inputsel VINP VINN T18 T10 VCM TEST1 TEST0 XP XN AVDD AVSS

* decode, static while the loop runs
XDEC TEST1 TEST0 NORM NORMB TVCM TUP TDN AVDD AVSS saunify_testdec

* bridge in normal mode, disconnected in every test mode
XSBRP VINP XP NORM NORMB AVDD AVSS saunify_tgate
XSBRN VINN XN NORM NORMB AVDD AVSS saunify_tgate

* test levels on 0.54 to 0.96 V, where an lvt NMOS with its gate at AVDD
* conducts at ss: 01 VCM on both sides, 10 T18 - T10, 11 T10 - T18
XSVCP VCM XP TVCM AVSS saunify_nswitch
XSVCN VCM XN TVCM AVSS saunify_nswitch
XSUPP T18 XP TUP AVSS saunify_nswitch
XSUPN T10 XN TUP AVSS saunify_nswitch
XSDNP T10 XP TDN AVSS saunify_nswitch
XSDNN T18 XN TDN AVSS saunify_nswitch

* wire load estimates
CWXP XP AVSS 5f
CWXN XN AVSS 5f
.ends saunify_inputsel
