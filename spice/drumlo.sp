* ------------------------------------------------------------------------
* drumlo.sp    60 GHz LC VCO macro
* ------------------------------------------------------------------------

.subckt drumlo VDD VDDT VDDD VSS VTUNE IREF EN TEST TRIM1 TRIM0
+              LOP LON DIVOUT AMP AMPREF AMPOK

* tank and core
Xind   P N CT                                           inductor
Xcore  P N CT VTUNE VCMA VCMB VFIX TRIM1 TRIM0 IREF EN NBIAS NX VDD VSS  core

* bias and LO buffers
Xbias  VDD NBIAS EN TEST TRIM1 TRIM0 NX VCMA VCMB VFIX VBANK VSNK IBDIV IBPD ENT VSS  bias
Xbuf   P N LOP LON VSNK VDD VSS                         lo_buffer

* test path
Xdiv   LOP LON IBDIV ENT DIVOUT VDDT VDDD VSS           divider
Xpd    LOP LON IBPD ENT AMP AMPREF AMPOK VDDT VDDD VSS  peak_detector

.ends drumlo
