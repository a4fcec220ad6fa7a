decode: read and write row paths with the controller
* -----------------------------------------------------------------------------
* decode.sp  row decoders and wordlines driven by the controller
* -----------------------------------------------------------------------------

.include control.spice
.include array.spice
.include ../build/extracted/loads.spice

* =============================================================================
* Supply and controller
* =============================================================================

* The supply net is VPWR because ngspice turns a node that shares its name
* with a parameter (vdd) into that parameter once an instance has more than
* 100 nodes, and each decoder instance has 138.
VSUP VPWR 0 {vdd}

XCTL CLK RST_N RE RA0 RA1 RA2 RA3 RA4 RA5 RA6 WE WA0 WA1 WA2 WA3 WA4 WA5 WA6
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 SKEW0 SKEW1
+ RA_Q0 RA_Q1 RA_Q2 RA_Q3 RA_Q4 RA_Q5 RA_Q6 WA_Q0 WA_Q1 WA_Q2 WA_Q3 WA_Q4 WA_Q5 WA_Q6
+ DIN_Q0 DIN_Q1 DIN_Q2 DIN_Q3 DIN_Q4 DIN_Q5 DIN_Q6 DIN_Q7 DIN_Q8 DIN_Q9 DIN_Q10 DIN_Q11 DIN_Q12 DIN_Q13 DIN_Q14 DIN_Q15
+ PCH_B RWL_EN SAE SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN READY
+ VPWR 0 control

* =============================================================================
* Row decoders
* =============================================================================

XRD RA_Q0 RA_Q1 RA_Q2 RA_Q3 RA_Q4 RA_Q5 RA_Q6 RWL_EN
+ RWL0   RWL1   RWL2   RWL3   RWL4   RWL5   RWL6   RWL7   RWL8   RWL9   RWL10  RWL11  RWL12  RWL13  RWL14  RWL15
+ RWL16  RWL17  RWL18  RWL19  RWL20  RWL21  RWL22  RWL23  RWL24  RWL25  RWL26  RWL27  RWL28  RWL29  RWL30  RWL31
+ RWL32  RWL33  RWL34  RWL35  RWL36  RWL37  RWL38  RWL39  RWL40  RWL41  RWL42  RWL43  RWL44  RWL45  RWL46  RWL47
+ RWL48  RWL49  RWL50  RWL51  RWL52  RWL53  RWL54  RWL55  RWL56  RWL57  RWL58  RWL59  RWL60  RWL61  RWL62  RWL63
+ RWL64  RWL65  RWL66  RWL67  RWL68  RWL69  RWL70  RWL71  RWL72  RWL73  RWL74  RWL75  RWL76  RWL77  RWL78  RWL79
+ RWL80  RWL81  RWL82  RWL83  RWL84  RWL85  RWL86  RWL87  RWL88  RWL89  RWL90  RWL91  RWL92  RWL93  RWL94  RWL95
+ RWL96  RWL97  RWL98  RWL99  RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106 RWL107 RWL108 RWL109 RWL110 RWL111
+ RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 RWL120 RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127
+ VPWR 0 rowdec

XWD WA_Q0 WA_Q1 WA_Q2 WA_Q3 WA_Q4 WA_Q5 WA_Q6 WWL_EN
+ WWL0   WWL1   WWL2   WWL3   WWL4   WWL5   WWL6   WWL7   WWL8   WWL9   WWL10  WWL11  WWL12  WWL13  WWL14  WWL15
+ WWL16  WWL17  WWL18  WWL19  WWL20  WWL21  WWL22  WWL23  WWL24  WWL25  WWL26  WWL27  WWL28  WWL29  WWL30  WWL31
+ WWL32  WWL33  WWL34  WWL35  WWL36  WWL37  WWL38  WWL39  WWL40  WWL41  WWL42  WWL43  WWL44  WWL45  WWL46  WWL47
+ WWL48  WWL49  WWL50  WWL51  WWL52  WWL53  WWL54  WWL55  WWL56  WWL57  WWL58  WWL59  WWL60  WWL61  WWL62  WWL63
+ WWL64  WWL65  WWL66  WWL67  WWL68  WWL69  WWL70  WWL71  WWL72  WWL73  WWL74  WWL75  WWL76  WWL77  WWL78  WWL79
+ WWL80  WWL81  WWL82  WWL83  WWL84  WWL85  WWL86  WWL87  WWL88  WWL89  WWL90  WWL91  WWL92  WWL93  WWL94  WWL95
+ WWL96  WWL97  WWL98  WWL99  WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108 WWL109 WWL110 WWL111
+ WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121 WWL122 WWL123 WWL124 WWL125 WWL126 WWL127
+ VPWR 0 rowdec

* =============================================================================
* Wordline loads, all 16 columns
* =============================================================================
* Every wordline carries the gates and row wire of all 16 columns, cut from
* the extracted column.

.subckt rwl8 W0 W1 W2 W3 W4 W5 W6 W7 VDD
XL0 W0 0 rwlload16
XL1 W1 0 rwlload16
XL2 W2 0 rwlload16
XL3 W3 0 rwlload16
XL4 W4 0 rwlload16
XL5 W5 0 rwlload16
XL6 W6 0 rwlload16
XL7 W7 0 rwlload16
.ends rwl8

.subckt wwl8 W0 W1 W2 W3 W4 W5 W6 W7
XL0 W0 0 wwlload16
XL1 W1 0 wwlload16
XL2 W2 0 wwlload16
XL3 W3 0 wwlload16
XL4 W4 0 wwlload16
XL5 W5 0 wwlload16
XL6 W6 0 wwlload16
XL7 W7 0 wwlload16
.ends wwl8

XLR0  RWL0   RWL1   RWL2   RWL3   RWL4   RWL5   RWL6   RWL7   VPWR rwl8
XLR1  RWL8   RWL9   RWL10  RWL11  RWL12  RWL13  RWL14  RWL15  VPWR rwl8
XLR2  RWL16  RWL17  RWL18  RWL19  RWL20  RWL21  RWL22  RWL23  VPWR rwl8
XLR3  RWL24  RWL25  RWL26  RWL27  RWL28  RWL29  RWL30  RWL31  VPWR rwl8
XLR4  RWL32  RWL33  RWL34  RWL35  RWL36  RWL37  RWL38  RWL39  VPWR rwl8
XLR5  RWL40  RWL41  RWL42  RWL43  RWL44  RWL45  RWL46  RWL47  VPWR rwl8
XLR6  RWL48  RWL49  RWL50  RWL51  RWL52  RWL53  RWL54  RWL55  VPWR rwl8
XLR7  RWL56  RWL57  RWL58  RWL59  RWL60  RWL61  RWL62  RWL63  VPWR rwl8
XLR8  RWL64  RWL65  RWL66  RWL67  RWL68  RWL69  RWL70  RWL71  VPWR rwl8
XLR9  RWL72  RWL73  RWL74  RWL75  RWL76  RWL77  RWL78  RWL79  VPWR rwl8
XLR10 RWL80  RWL81  RWL82  RWL83  RWL84  RWL85  RWL86  RWL87  VPWR rwl8
XLR11 RWL88  RWL89  RWL90  RWL91  RWL92  RWL93  RWL94  RWL95  VPWR rwl8
XLR12 RWL96  RWL97  RWL98  RWL99  RWL100 RWL101 RWL102 RWL103 VPWR rwl8
XLR13 RWL104 RWL105 RWL106 RWL107 RWL108 RWL109 RWL110 RWL111 VPWR rwl8
XLR14 RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 VPWR rwl8
XLR15 RWL120 RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127 VPWR rwl8

XLW0  WWL0   WWL1   WWL2   WWL3   WWL4   WWL5   WWL6   WWL7   wwl8
XLW1  WWL8   WWL9   WWL10  WWL11  WWL12  WWL13  WWL14  WWL15  wwl8
XLW2  WWL16  WWL17  WWL18  WWL19  WWL20  WWL21  WWL22  WWL23  wwl8
XLW3  WWL24  WWL25  WWL26  WWL27  WWL28  WWL29  WWL30  WWL31  wwl8
XLW4  WWL32  WWL33  WWL34  WWL35  WWL36  WWL37  WWL38  WWL39  wwl8
XLW5  WWL40  WWL41  WWL42  WWL43  WWL44  WWL45  WWL46  WWL47  wwl8
XLW6  WWL48  WWL49  WWL50  WWL51  WWL52  WWL53  WWL54  WWL55  wwl8
XLW7  WWL56  WWL57  WWL58  WWL59  WWL60  WWL61  WWL62  WWL63  wwl8
XLW8  WWL64  WWL65  WWL66  WWL67  WWL68  WWL69  WWL70  WWL71  wwl8
XLW9  WWL72  WWL73  WWL74  WWL75  WWL76  WWL77  WWL78  WWL79  wwl8
XLW10 WWL80  WWL81  WWL82  WWL83  WWL84  WWL85  WWL86  WWL87  wwl8
XLW11 WWL88  WWL89  WWL90  WWL91  WWL92  WWL93  WWL94  WWL95  wwl8
XLW12 WWL96  WWL97  WWL98  WWL99  WWL100 WWL101 WWL102 WWL103 wwl8
XLW13 WWL104 WWL105 WWL106 WWL107 WWL108 WWL109 WWL110 WWL111 wwl8
XLW14 WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 wwl8
XLW15 WWL120 WWL121 WWL122 WWL123 WWL124 WWL125 WWL126 WWL127 wwl8

* =============================================================================
* Column control loads
* =============================================================================
* The gates and wires of 16 columns, as the macro benches have them.
XLOADS PCH_B SAE EN0A EN0B EN1A EN1B SEL0 WEN
+ DIN_Q0 DIN_Q1 DIN_Q2 DIN_Q3 DIN_Q4 DIN_Q5 DIN_Q6 DIN_Q7 DIN_Q8 DIN_Q9 DIN_Q10 DIN_Q11 DIN_Q12 DIN_Q13 DIN_Q14 DIN_Q15
+ VPWR 0 colloads16

* READY into one flip-flop input
XLNREADY  0    READY   0    0    sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a flip-flop input of the user's logic
XLPREADY  VPWR READY   VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42   l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a flip-flop input of the user's logic

* wires of the controller's outputs to the decoders, write drivers and pin
CWRDY READY  0 {5f*sw_fox_cap}
CWRWL RWL_EN 0 {10f*sw_fox_cap}
CWWWL WWL_EN 0 {10f*sw_fox_cap}

* address and data wires
CWRA0 RA_Q0 0 {10f*sw_fox_cap}
CWRA1 RA_Q1 0 {10f*sw_fox_cap}
CWRA2 RA_Q2 0 {10f*sw_fox_cap}
CWRA3 RA_Q3 0 {10f*sw_fox_cap}
CWRA4 RA_Q4 0 {10f*sw_fox_cap}
CWRA5 RA_Q5 0 {10f*sw_fox_cap}
CWRA6 RA_Q6 0 {10f*sw_fox_cap}
CWWA0 WA_Q0 0 {10f*sw_fox_cap}
CWWA1 WA_Q1 0 {10f*sw_fox_cap}
CWWA2 WA_Q2 0 {10f*sw_fox_cap}
CWWA3 WA_Q3 0 {10f*sw_fox_cap}
CWWA4 WA_Q4 0 {10f*sw_fox_cap}
CWWA5 WA_Q5 0 {10f*sw_fox_cap}
CWWA6 WA_Q6 0 {10f*sw_fox_cap}
CWD0  DIN_Q0  0 {8f*sw_fox_cap}
CWD1  DIN_Q1  0 {8f*sw_fox_cap}
CWD2  DIN_Q2  0 {8f*sw_fox_cap}
CWD3  DIN_Q3  0 {8f*sw_fox_cap}
CWD4  DIN_Q4  0 {8f*sw_fox_cap}
CWD5  DIN_Q5  0 {8f*sw_fox_cap}
CWD6  DIN_Q6  0 {8f*sw_fox_cap}
CWD7  DIN_Q7  0 {8f*sw_fox_cap}
CWD8  DIN_Q8  0 {8f*sw_fox_cap}
CWD9  DIN_Q9  0 {8f*sw_fox_cap}
CWD10 DIN_Q10 0 {8f*sw_fox_cap}
CWD11 DIN_Q11 0 {8f*sw_fox_cap}
CWD12 DIN_Q12 0 {8f*sw_fox_cap}
CWD13 DIN_Q13 0 {8f*sw_fox_cap}
CWD14 DIN_Q14 0 {8f*sw_fox_cap}
CWD15 DIN_Q15 0 {8f*sw_fox_cap}

* =============================================================================
* Inputs
* =============================================================================
* CLK runs at 400 MHz with its rising edges at 50% on multiples of 2.5 ns.
* Every other input changes on the falling edge ahead of E0 and reaches its
* pin through 1 kohm onto 2 fF. E0 falls at 10, 20, 30, 40 and 50 ns:
*
*   E0 (ns)  RE  RA   WE  WA   DIN
*   10       1   5    1   69   5555
*   20       1   69   1   5    AAAA
*   30       1   127  0   42   5555
*   40       0   64   1   0    AAAA
*   50       1   64   1   63   5555

VCLK  CLK_SRC   0 PULSE(0 {vdd} 2.45n 100p 100p 1.15n 2.5n)
VRSTN RST_N_SRC 0 PWL(0 0 1.2n 0 1.3n {vdd})
VRE   RE_SRC    0 PWL(0 0 8.75n 0 8.85n {vdd} 38.75n {vdd} 38.85n 0 48.75n 0 48.85n {vdd})
VWE   WE_SRC    0 PWL(0 0 8.75n 0 8.85n {vdd} 28.75n {vdd} 28.85n 0 38.75n 0 38.85n {vdd})
VRA0  RA0_SRC   0 PWL(0 0 8.75n 0 8.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA1  RA1_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA2  RA2_SRC   0 PWL(0 0 8.75n 0 8.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA3  RA3_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA4  RA4_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA5  RA5_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0)
VRA6  RA6_SRC   0 PWL(0 0 18.75n 0 18.85n {vdd})
VWA0  WA0_SRC   0 PWL(0 0 8.75n 0 8.85n {vdd} 28.75n {vdd} 28.85n 0 48.75n 0 48.85n {vdd})
VWA1  WA1_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0 48.75n 0 48.85n {vdd})
VWA2  WA2_SRC   0 PWL(0 0 8.75n 0 8.85n {vdd} 28.75n {vdd} 28.85n 0 48.75n 0 48.85n {vdd})
VWA3  WA3_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0 48.75n 0 48.85n {vdd})
VWA4  WA4_SRC   0 PWL(0 0 48.75n 0 48.85n {vdd})
VWA5  WA5_SRC   0 PWL(0 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0 48.75n 0 48.85n {vdd})
VWA6  WA6_SRC   0 PWL(0 0 8.75n 0 8.85n {vdd} 18.75n {vdd} 18.85n 0)
VDINE DINE_SRC  0 PWL(0 0 8.75n 0 8.85n {vdd} 18.75n {vdd} 18.85n 0 28.75n 0 28.85n {vdd} 38.75n {vdd} 38.85n 0 48.75n 0 48.85n {vdd})
VDINO DINO_SRC  0 PWL(0 0 18.75n 0 18.85n {vdd} 28.75n {vdd} 28.85n 0 38.75n 0 38.85n {vdd} 48.75n {vdd} 48.85n 0)
VSKW0 SKEW0_SRC 0 0
VSKW1 SKEW1_SRC 0 {vdd}

* source resistance and pin load
.subckt pin SRC PIN
R SRC PIN 1k
C PIN 0   2f
.ends pin

XPCLK  CLK_SRC   CLK   pin
XPRSTN RST_N_SRC RST_N pin
XPRE   RE_SRC    RE    pin
XPWE   WE_SRC    WE    pin
XPRA0  RA0_SRC   RA0   pin
XPRA1  RA1_SRC   RA1   pin
XPRA2  RA2_SRC   RA2   pin
XPRA3  RA3_SRC   RA3   pin
XPRA4  RA4_SRC   RA4   pin
XPRA5  RA5_SRC   RA5   pin
XPRA6  RA6_SRC   RA6   pin
XPWA0  WA0_SRC   WA0   pin
XPWA1  WA1_SRC   WA1   pin
XPWA2  WA2_SRC   WA2   pin
XPWA3  WA3_SRC   WA3   pin
XPWA4  WA4_SRC   WA4   pin
XPWA5  WA5_SRC   WA5   pin
XPWA6  WA6_SRC   WA6   pin
XPD0   DINE_SRC  DIN0  pin
XPD1   DINO_SRC  DIN1  pin
XPD2   DINE_SRC  DIN2  pin
XPD3   DINO_SRC  DIN3  pin
XPD4   DINE_SRC  DIN4  pin
XPD5   DINO_SRC  DIN5  pin
XPD6   DINE_SRC  DIN6  pin
XPD7   DINO_SRC  DIN7  pin
XPD8   DINE_SRC  DIN8  pin
XPD9   DINO_SRC  DIN9  pin
XPD10  DINE_SRC  DIN10 pin
XPD11  DINO_SRC  DIN11 pin
XPD12  DINE_SRC  DIN12 pin
XPD13  DINO_SRC  DIN13 pin
XPD14  DINE_SRC  DIN14 pin
XPD15  DINO_SRC  DIN15 pin
XPSKW0 SKEW0_SRC SKEW0 pin
XPSKW1 SKEW1_SRC SKEW1 pin

* =============================================================================
* Run and checks
* =============================================================================
* A selected wordline must pass 90% of supply inside its access, and every
* wordline must stay under 10% everywhere else, reset included. Each
* wordline that breaks either rule counts once.

* KLU, device bypass and a 100 ps step cap keep the run short. Against a
* 10 ps cap without them the wordline times moved by less than 12 ps.
.option klu bypass=1

.control
save clk vpwr rwl_en wwl_en
let row = 0
while row < 128
  save rwl$&row wwl$&row
  let row = row + 1
end

tran 100p 57n

let supply = mean(v(vpwr))
let half = supply/2
let high = 0.9*supply
let low  = 0.1*supply

* E0 at the CLK pin, and the row each decoder should raise (128 for none)
compose nominal  values 10n 20n 30n 40n 50n
compose readrow  values 5   69  127 128 64
compose writerow values 69  5   128 0   63
let missing = 0
let edge = nominal
let slot = 0
while slot < 5
  let from = nominal[slot] - 0.5n
  let found = -1
  meas tran found when v(clk)=$&half rise=1 from=$&from > /dev/null
  if found lt 0
    echo "decode: no CLK edge near slot $&slot"
    let missing = missing + 1
  end
  let edge[slot] = found
  let slot = slot + 1
end

let wrong = 0
let rwl_worst = 0
let wwl_worst = 0
let rwl_decode = 0
let wwl_decode = 0
let one = time ge 0

* read decoder
let row = 0
while row < 128
  let rest = one
  let bad = 0
  let slot = 0
  while slot < 5
    if readrow[slot] eq row
      let start = edge[slot]
      let window = (time ge start) * (time lt start + 10n)
      let rest = rest * (1 - window)
      if vecmax(v(rwl$&row) * window) lt high
        let bad = 1
      end
      let cross = -1
      let enable = -1
      meas tran cross when v(rwl$&row)=$&half rise=1 from=$&start > /dev/null
      meas tran enable when v(rwl_en)=$&half rise=1 from=$&start > /dev/null
      if cross lt 0 or enable lt 0
        let missing = missing + 1
      else
        if cross - start gt rwl_worst
          let rwl_worst = cross - start
        end
        if cross - enable gt rwl_decode
          let rwl_decode = cross - enable
        end
      end
    end
    let slot = slot + 1
  end
  if vecmax(v(rwl$&row) * rest) gt low
    let bad = 1
  end
  let wrong = wrong + bad
  let row = row + 1
end

* write decoder
let row = 0
while row < 128
  let rest = one
  let bad = 0
  let slot = 0
  while slot < 5
    if writerow[slot] eq row
      let start = edge[slot]
      let window = (time ge start) * (time lt start + 10n)
      let rest = rest * (1 - window)
      if vecmax(v(wwl$&row) * window) lt high
        let bad = 1
      end
      let cross = -1
      let enable = -1
      meas tran cross when v(wwl$&row)=$&half rise=1 from=$&start > /dev/null
      meas tran enable when v(wwl_en)=$&half rise=1 from=$&start > /dev/null
      if cross lt 0 or enable lt 0
        let missing = missing + 1
      else
        if cross - start gt wwl_worst
          let wwl_worst = cross - start
        end
        if cross - enable gt wwl_decode
          let wwl_decode = cross - enable
        end
      end
    end
    let slot = slot + 1
  end
  if vecmax(v(wwl$&row) * rest) gt low
    let bad = 1
  end
  let wrong = wrong + bad
  let row = row + 1
end

* Delays are printed only when every edge that they need was found. The
* decode figures run from the wordline enable at the decoder input.
echo "wrong_wordlines = $&wrong"
if missing eq 0
  let rwl_ns = rwl_worst*1e9
  let wwl_ns = wwl_worst*1e9
  let rwl_decode_ns = rwl_decode*1e9
  let wwl_decode_ns = wwl_decode*1e9
  echo "rwl_ns = $&rwl_ns"
  echo "wwl_ns = $&wwl_ns"
  echo "rwl_decode_ns = $&rwl_decode_ns"
  echo "wwl_decode_ns = $&wwl_decode_ns"
else
  echo "decode: $&missing timing events were not found, so no delay is printed"
end
.endc

.end
