* -----------------------------------------------------------------------------
* column.spice  one column: 128 bitcells, latch, precharge, write driver
* -----------------------------------------------------------------------------
* Local rows are numbered outward from the latch, so rows 0 to 3 of each
* sector form the drawn slice and rows 63 and 127 are the far ends.

.subckt column RBL0 RBL1 WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 RWL64 RWL65 RWL66 RWL67 RWL68 RWL69 RWL70 RWL71 RWL72 RWL73 RWL74 RWL75
+ RWL76 RWL77 RWL78 RWL79 RWL80 RWL81 RWL82 RWL83 RWL84 RWL85 RWL86 RWL87 RWL88 RWL89 RWL90 RWL91
+ RWL92 RWL93 RWL94 RWL95 RWL96 RWL97 RWL98 RWL99 RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106
+ RWL107 RWL108 RWL109 RWL110 RWL111 RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118 RWL119 RWL120
+ RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25
+ WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41
+ WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57
+ WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 WWL64 WWL65 WWL66 WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73
+ WWL74 WWL75 WWL76 WWL77 WWL78 WWL79 WWL80 WWL81 WWL82 WWL83 WWL84 WWL85 WWL86 WWL87 WWL88 WWL89
+ WWL90 WWL91 WWL92 WWL93 WWL94 WWL95 WWL96 WWL97 WWL98 WWL99 WWL100 WWL101 WWL102 WWL103 WWL104
+ WWL105 WWL106 WWL107 WWL108 WWL109 WWL110 WWL111 WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118
+ WWL119 WWL120 WWL121 WWL122 WWL123 WWL124 WWL125 WWL126 WWL127 PCH_B SAE EN0A EN0B EN1A EN1B SEL0
+ DIN WEN DOUT VDD VSS

* sense and precharge
XSA  RBL0 RBL1 SAE EN0A EN0B EN1A EN1B SEL0 DOUT VDD VSS asa
XPRE RBL0 RBL1 PCH_B VDD VSS rblpre

* write driver
XWD  DIN WEN WBL WBLB VDD VSS wdrv

* sector 0
XC0 WBL WBLB WWL0 RBL0 RWL0 VDD VSS bitcell
XC1 WBL WBLB WWL1 RBL0 RWL1 VDD VSS bitcell
XC2 WBL WBLB WWL2 RBL0 RWL2 VDD VSS bitcell
XC3 WBL WBLB WWL3 RBL0 RWL3 VDD VSS bitcell
XC4 WBL WBLB WWL4 RBL0 RWL4 VDD VSS bitcell
XC5 WBL WBLB WWL5 RBL0 RWL5 VDD VSS bitcell
XC6 WBL WBLB WWL6 RBL0 RWL6 VDD VSS bitcell
XC7 WBL WBLB WWL7 RBL0 RWL7 VDD VSS bitcell
XC8 WBL WBLB WWL8 RBL0 RWL8 VDD VSS bitcell
XC9 WBL WBLB WWL9 RBL0 RWL9 VDD VSS bitcell
XC10 WBL WBLB WWL10 RBL0 RWL10 VDD VSS bitcell
XC11 WBL WBLB WWL11 RBL0 RWL11 VDD VSS bitcell
XC12 WBL WBLB WWL12 RBL0 RWL12 VDD VSS bitcell
XC13 WBL WBLB WWL13 RBL0 RWL13 VDD VSS bitcell
XC14 WBL WBLB WWL14 RBL0 RWL14 VDD VSS bitcell
XC15 WBL WBLB WWL15 RBL0 RWL15 VDD VSS bitcell
XC16 WBL WBLB WWL16 RBL0 RWL16 VDD VSS bitcell
XC17 WBL WBLB WWL17 RBL0 RWL17 VDD VSS bitcell
XC18 WBL WBLB WWL18 RBL0 RWL18 VDD VSS bitcell
XC19 WBL WBLB WWL19 RBL0 RWL19 VDD VSS bitcell
XC20 WBL WBLB WWL20 RBL0 RWL20 VDD VSS bitcell
XC21 WBL WBLB WWL21 RBL0 RWL21 VDD VSS bitcell
XC22 WBL WBLB WWL22 RBL0 RWL22 VDD VSS bitcell
XC23 WBL WBLB WWL23 RBL0 RWL23 VDD VSS bitcell
XC24 WBL WBLB WWL24 RBL0 RWL24 VDD VSS bitcell
XC25 WBL WBLB WWL25 RBL0 RWL25 VDD VSS bitcell
XC26 WBL WBLB WWL26 RBL0 RWL26 VDD VSS bitcell
XC27 WBL WBLB WWL27 RBL0 RWL27 VDD VSS bitcell
XC28 WBL WBLB WWL28 RBL0 RWL28 VDD VSS bitcell
XC29 WBL WBLB WWL29 RBL0 RWL29 VDD VSS bitcell
XC30 WBL WBLB WWL30 RBL0 RWL30 VDD VSS bitcell
XC31 WBL WBLB WWL31 RBL0 RWL31 VDD VSS bitcell
XC32 WBL WBLB WWL32 RBL0 RWL32 VDD VSS bitcell
XC33 WBL WBLB WWL33 RBL0 RWL33 VDD VSS bitcell
XC34 WBL WBLB WWL34 RBL0 RWL34 VDD VSS bitcell
XC35 WBL WBLB WWL35 RBL0 RWL35 VDD VSS bitcell
XC36 WBL WBLB WWL36 RBL0 RWL36 VDD VSS bitcell
XC37 WBL WBLB WWL37 RBL0 RWL37 VDD VSS bitcell
XC38 WBL WBLB WWL38 RBL0 RWL38 VDD VSS bitcell
XC39 WBL WBLB WWL39 RBL0 RWL39 VDD VSS bitcell
XC40 WBL WBLB WWL40 RBL0 RWL40 VDD VSS bitcell
XC41 WBL WBLB WWL41 RBL0 RWL41 VDD VSS bitcell
XC42 WBL WBLB WWL42 RBL0 RWL42 VDD VSS bitcell
XC43 WBL WBLB WWL43 RBL0 RWL43 VDD VSS bitcell
XC44 WBL WBLB WWL44 RBL0 RWL44 VDD VSS bitcell
XC45 WBL WBLB WWL45 RBL0 RWL45 VDD VSS bitcell
XC46 WBL WBLB WWL46 RBL0 RWL46 VDD VSS bitcell
XC47 WBL WBLB WWL47 RBL0 RWL47 VDD VSS bitcell
XC48 WBL WBLB WWL48 RBL0 RWL48 VDD VSS bitcell
XC49 WBL WBLB WWL49 RBL0 RWL49 VDD VSS bitcell
XC50 WBL WBLB WWL50 RBL0 RWL50 VDD VSS bitcell
XC51 WBL WBLB WWL51 RBL0 RWL51 VDD VSS bitcell
XC52 WBL WBLB WWL52 RBL0 RWL52 VDD VSS bitcell
XC53 WBL WBLB WWL53 RBL0 RWL53 VDD VSS bitcell
XC54 WBL WBLB WWL54 RBL0 RWL54 VDD VSS bitcell
XC55 WBL WBLB WWL55 RBL0 RWL55 VDD VSS bitcell
XC56 WBL WBLB WWL56 RBL0 RWL56 VDD VSS bitcell
XC57 WBL WBLB WWL57 RBL0 RWL57 VDD VSS bitcell
XC58 WBL WBLB WWL58 RBL0 RWL58 VDD VSS bitcell
XC59 WBL WBLB WWL59 RBL0 RWL59 VDD VSS bitcell
XC60 WBL WBLB WWL60 RBL0 RWL60 VDD VSS bitcell
XC61 WBL WBLB WWL61 RBL0 RWL61 VDD VSS bitcell
XC62 WBL WBLB WWL62 RBL0 RWL62 VDD VSS bitcell
XC63 WBL WBLB WWL63 RBL0 RWL63 VDD VSS bitcell

* sector 1
XC64 WBL WBLB WWL64 RBL1 RWL64 VDD VSS bitcell
XC65 WBL WBLB WWL65 RBL1 RWL65 VDD VSS bitcell
XC66 WBL WBLB WWL66 RBL1 RWL66 VDD VSS bitcell
XC67 WBL WBLB WWL67 RBL1 RWL67 VDD VSS bitcell
XC68 WBL WBLB WWL68 RBL1 RWL68 VDD VSS bitcell
XC69 WBL WBLB WWL69 RBL1 RWL69 VDD VSS bitcell
XC70 WBL WBLB WWL70 RBL1 RWL70 VDD VSS bitcell
XC71 WBL WBLB WWL71 RBL1 RWL71 VDD VSS bitcell
XC72 WBL WBLB WWL72 RBL1 RWL72 VDD VSS bitcell
XC73 WBL WBLB WWL73 RBL1 RWL73 VDD VSS bitcell
XC74 WBL WBLB WWL74 RBL1 RWL74 VDD VSS bitcell
XC75 WBL WBLB WWL75 RBL1 RWL75 VDD VSS bitcell
XC76 WBL WBLB WWL76 RBL1 RWL76 VDD VSS bitcell
XC77 WBL WBLB WWL77 RBL1 RWL77 VDD VSS bitcell
XC78 WBL WBLB WWL78 RBL1 RWL78 VDD VSS bitcell
XC79 WBL WBLB WWL79 RBL1 RWL79 VDD VSS bitcell
XC80 WBL WBLB WWL80 RBL1 RWL80 VDD VSS bitcell
XC81 WBL WBLB WWL81 RBL1 RWL81 VDD VSS bitcell
XC82 WBL WBLB WWL82 RBL1 RWL82 VDD VSS bitcell
XC83 WBL WBLB WWL83 RBL1 RWL83 VDD VSS bitcell
XC84 WBL WBLB WWL84 RBL1 RWL84 VDD VSS bitcell
XC85 WBL WBLB WWL85 RBL1 RWL85 VDD VSS bitcell
XC86 WBL WBLB WWL86 RBL1 RWL86 VDD VSS bitcell
XC87 WBL WBLB WWL87 RBL1 RWL87 VDD VSS bitcell
XC88 WBL WBLB WWL88 RBL1 RWL88 VDD VSS bitcell
XC89 WBL WBLB WWL89 RBL1 RWL89 VDD VSS bitcell
XC90 WBL WBLB WWL90 RBL1 RWL90 VDD VSS bitcell
XC91 WBL WBLB WWL91 RBL1 RWL91 VDD VSS bitcell
XC92 WBL WBLB WWL92 RBL1 RWL92 VDD VSS bitcell
XC93 WBL WBLB WWL93 RBL1 RWL93 VDD VSS bitcell
XC94 WBL WBLB WWL94 RBL1 RWL94 VDD VSS bitcell
XC95 WBL WBLB WWL95 RBL1 RWL95 VDD VSS bitcell
XC96 WBL WBLB WWL96 RBL1 RWL96 VDD VSS bitcell
XC97 WBL WBLB WWL97 RBL1 RWL97 VDD VSS bitcell
XC98 WBL WBLB WWL98 RBL1 RWL98 VDD VSS bitcell
XC99 WBL WBLB WWL99 RBL1 RWL99 VDD VSS bitcell
XC100 WBL WBLB WWL100 RBL1 RWL100 VDD VSS bitcell
XC101 WBL WBLB WWL101 RBL1 RWL101 VDD VSS bitcell
XC102 WBL WBLB WWL102 RBL1 RWL102 VDD VSS bitcell
XC103 WBL WBLB WWL103 RBL1 RWL103 VDD VSS bitcell
XC104 WBL WBLB WWL104 RBL1 RWL104 VDD VSS bitcell
XC105 WBL WBLB WWL105 RBL1 RWL105 VDD VSS bitcell
XC106 WBL WBLB WWL106 RBL1 RWL106 VDD VSS bitcell
XC107 WBL WBLB WWL107 RBL1 RWL107 VDD VSS bitcell
XC108 WBL WBLB WWL108 RBL1 RWL108 VDD VSS bitcell
XC109 WBL WBLB WWL109 RBL1 RWL109 VDD VSS bitcell
XC110 WBL WBLB WWL110 RBL1 RWL110 VDD VSS bitcell
XC111 WBL WBLB WWL111 RBL1 RWL111 VDD VSS bitcell
XC112 WBL WBLB WWL112 RBL1 RWL112 VDD VSS bitcell
XC113 WBL WBLB WWL113 RBL1 RWL113 VDD VSS bitcell
XC114 WBL WBLB WWL114 RBL1 RWL114 VDD VSS bitcell
XC115 WBL WBLB WWL115 RBL1 RWL115 VDD VSS bitcell
XC116 WBL WBLB WWL116 RBL1 RWL116 VDD VSS bitcell
XC117 WBL WBLB WWL117 RBL1 RWL117 VDD VSS bitcell
XC118 WBL WBLB WWL118 RBL1 RWL118 VDD VSS bitcell
XC119 WBL WBLB WWL119 RBL1 RWL119 VDD VSS bitcell
XC120 WBL WBLB WWL120 RBL1 RWL120 VDD VSS bitcell
XC121 WBL WBLB WWL121 RBL1 RWL121 VDD VSS bitcell
XC122 WBL WBLB WWL122 RBL1 RWL122 VDD VSS bitcell
XC123 WBL WBLB WWL123 RBL1 RWL123 VDD VSS bitcell
XC124 WBL WBLB WWL124 RBL1 RWL124 VDD VSS bitcell
XC125 WBL WBLB WWL125 RBL1 RWL125 VDD VSS bitcell
XC126 WBL WBLB WWL126 RBL1 RWL126 VDD VSS bitcell
XC127 WBL WBLB WWL127 RBL1 RWL127 VDD VSS bitcell

.ends column
