* ------------------------------------------------------------
* divider.sp
* LO divide-by-256 chain for the test path
* ------------------------------------------------------------

.subckt divider LOP LON IBDIV ENT DIVOUT VDDT VDDD VSS

* input coupling and bias
xinput  LOP LON IBDIV CK0P CK0N VBN VDDT VSS  div_input

* CML stages, divide by 64
xcml1   CK0P CK0N CK1P CK1N VBN VDDT VSS      cml_div2
xcml2   CK1P CK1N CK2P CK2N VBN VDDT VSS      cml_div2
xcml3   CK2P CK2N CK3P CK3N VBN VDDT VSS      cml_div2
xcml4   CK3P CK3N CK4P CK4N VBN VDDT VSS      cml_div2
xcml5   CK4P CK4N CK5P CK5N VBN VDDT VSS      cml_div2
xcml6   CK5P CK5N CK6P CK6N VBN VDDT VSS      cml_div2

* level conversion and CMOS stages, divide by 4
xconv   CK6P CK6N CMOSCK VBN VDDT VDDD VSS    cml2cmos
xcmos1  CMOSCK ENT DIV128 VDDD VSS            cmos_div2
xcmos2  DIV128 ENT DIVOUT VDDD VSS            cmos_div2

.ends divider
