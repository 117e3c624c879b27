*******************************************************************************
* thresholds.spice
* Threshold ladder between the mantissa references
*******************************************************************************

* 128 equal rppd units of FS/128 (3.906 mV at FS = 0.5 V), so every tap is a
* ratio of the reference and the sheet spread cancels. Taps sit at vcm +/- T/2:
*   T1 = 20 units =  78.125 mV
*   T2 = 26 units = 101.563 mV
*   T3 = 50 units = 195.313 mV
* Each unit is its own instance so that mismatch is drawn per unit. Units of
* about 41 Ohm keep the tap impedance near 1.3 kOhm. Each comparator holds
* 100 fF a side on its taps while its early phase is high and lets go at the
* sampling instant, so no tap is needed at a strobe. In transients of stage 1
* driving stage 2, the T2 pair dipped when its early phase rose and was back
* within 0.01 mV 10 ns later at tt and ff_hot (0.22 mV at ss_cold, within
* 0.01 mV by 50 ns), well ahead of the next sampling instant.

.subckt thresholds vrefp vrefn t1p t1n t2p t2n t3p t3n vcm vssa

* ladder, vrefn to vrefp
xr0    vrefn  r1     vssa rppd w=8u l=1u
xr1    r1     r2     vssa rppd w=8u l=1u
xr2    r2     r3     vssa rppd w=8u l=1u
xr3    r3     r4     vssa rppd w=8u l=1u
xr4    r4     r5     vssa rppd w=8u l=1u
xr5    r5     r6     vssa rppd w=8u l=1u
xr6    r6     r7     vssa rppd w=8u l=1u
xr7    r7     r8     vssa rppd w=8u l=1u
xr8    r8     r9     vssa rppd w=8u l=1u
xr9    r9     r10    vssa rppd w=8u l=1u
xr10   r10    r11    vssa rppd w=8u l=1u
xr11   r11    r12    vssa rppd w=8u l=1u
xr12   r12    r13    vssa rppd w=8u l=1u
xr13   r13    r14    vssa rppd w=8u l=1u
xr14   r14    r15    vssa rppd w=8u l=1u
xr15   r15    r16    vssa rppd w=8u l=1u
xr16   r16    r17    vssa rppd w=8u l=1u
xr17   r17    r18    vssa rppd w=8u l=1u
xr18   r18    r19    vssa rppd w=8u l=1u
xr19   r19    r20    vssa rppd w=8u l=1u
xr20   r20    r21    vssa rppd w=8u l=1u
xr21   r21    r22    vssa rppd w=8u l=1u
xr22   r22    r23    vssa rppd w=8u l=1u
xr23   r23    r24    vssa rppd w=8u l=1u
xr24   r24    r25    vssa rppd w=8u l=1u
xr25   r25    r26    vssa rppd w=8u l=1u
xr26   r26    r27    vssa rppd w=8u l=1u
xr27   r27    r28    vssa rppd w=8u l=1u
xr28   r28    r29    vssa rppd w=8u l=1u
xr29   r29    r30    vssa rppd w=8u l=1u
xr30   r30    r31    vssa rppd w=8u l=1u
xr31   r31    r32    vssa rppd w=8u l=1u
xr32   r32    r33    vssa rppd w=8u l=1u
xr33   r33    r34    vssa rppd w=8u l=1u
xr34   r34    r35    vssa rppd w=8u l=1u
xr35   r35    r36    vssa rppd w=8u l=1u
xr36   r36    r37    vssa rppd w=8u l=1u
xr37   r37    r38    vssa rppd w=8u l=1u
xr38   r38    t3n    vssa rppd w=8u l=1u
xr39   t3n    r40    vssa rppd w=8u l=1u
xr40   r40    r41    vssa rppd w=8u l=1u
xr41   r41    r42    vssa rppd w=8u l=1u
xr42   r42    r43    vssa rppd w=8u l=1u
xr43   r43    r44    vssa rppd w=8u l=1u
xr44   r44    r45    vssa rppd w=8u l=1u
xr45   r45    r46    vssa rppd w=8u l=1u
xr46   r46    r47    vssa rppd w=8u l=1u
xr47   r47    r48    vssa rppd w=8u l=1u
xr48   r48    r49    vssa rppd w=8u l=1u
xr49   r49    r50    vssa rppd w=8u l=1u
xr50   r50    t2n    vssa rppd w=8u l=1u
xr51   t2n    r52    vssa rppd w=8u l=1u
xr52   r52    r53    vssa rppd w=8u l=1u
xr53   r53    t1n    vssa rppd w=8u l=1u
xr54   t1n    r55    vssa rppd w=8u l=1u
xr55   r55    r56    vssa rppd w=8u l=1u
xr56   r56    r57    vssa rppd w=8u l=1u
xr57   r57    r58    vssa rppd w=8u l=1u
xr58   r58    r59    vssa rppd w=8u l=1u
xr59   r59    r60    vssa rppd w=8u l=1u
xr60   r60    r61    vssa rppd w=8u l=1u
xr61   r61    r62    vssa rppd w=8u l=1u
xr62   r62    r63    vssa rppd w=8u l=1u
xr63   r63    vcm    vssa rppd w=8u l=1u
xr64   vcm    r65    vssa rppd w=8u l=1u
xr65   r65    r66    vssa rppd w=8u l=1u
xr66   r66    r67    vssa rppd w=8u l=1u
xr67   r67    r68    vssa rppd w=8u l=1u
xr68   r68    r69    vssa rppd w=8u l=1u
xr69   r69    r70    vssa rppd w=8u l=1u
xr70   r70    r71    vssa rppd w=8u l=1u
xr71   r71    r72    vssa rppd w=8u l=1u
xr72   r72    r73    vssa rppd w=8u l=1u
xr73   r73    t1p    vssa rppd w=8u l=1u
xr74   t1p    r75    vssa rppd w=8u l=1u
xr75   r75    r76    vssa rppd w=8u l=1u
xr76   r76    t2p    vssa rppd w=8u l=1u
xr77   t2p    r78    vssa rppd w=8u l=1u
xr78   r78    r79    vssa rppd w=8u l=1u
xr79   r79    r80    vssa rppd w=8u l=1u
xr80   r80    r81    vssa rppd w=8u l=1u
xr81   r81    r82    vssa rppd w=8u l=1u
xr82   r82    r83    vssa rppd w=8u l=1u
xr83   r83    r84    vssa rppd w=8u l=1u
xr84   r84    r85    vssa rppd w=8u l=1u
xr85   r85    r86    vssa rppd w=8u l=1u
xr86   r86    r87    vssa rppd w=8u l=1u
xr87   r87    r88    vssa rppd w=8u l=1u
xr88   r88    t3p    vssa rppd w=8u l=1u
xr89   t3p    r90    vssa rppd w=8u l=1u
xr90   r90    r91    vssa rppd w=8u l=1u
xr91   r91    r92    vssa rppd w=8u l=1u
xr92   r92    r93    vssa rppd w=8u l=1u
xr93   r93    r94    vssa rppd w=8u l=1u
xr94   r94    r95    vssa rppd w=8u l=1u
xr95   r95    r96    vssa rppd w=8u l=1u
xr96   r96    r97    vssa rppd w=8u l=1u
xr97   r97    r98    vssa rppd w=8u l=1u
xr98   r98    r99    vssa rppd w=8u l=1u
xr99   r99    r100   vssa rppd w=8u l=1u
xr100  r100   r101   vssa rppd w=8u l=1u
xr101  r101   r102   vssa rppd w=8u l=1u
xr102  r102   r103   vssa rppd w=8u l=1u
xr103  r103   r104   vssa rppd w=8u l=1u
xr104  r104   r105   vssa rppd w=8u l=1u
xr105  r105   r106   vssa rppd w=8u l=1u
xr106  r106   r107   vssa rppd w=8u l=1u
xr107  r107   r108   vssa rppd w=8u l=1u
xr108  r108   r109   vssa rppd w=8u l=1u
xr109  r109   r110   vssa rppd w=8u l=1u
xr110  r110   r111   vssa rppd w=8u l=1u
xr111  r111   r112   vssa rppd w=8u l=1u
xr112  r112   r113   vssa rppd w=8u l=1u
xr113  r113   r114   vssa rppd w=8u l=1u
xr114  r114   r115   vssa rppd w=8u l=1u
xr115  r115   r116   vssa rppd w=8u l=1u
xr116  r116   r117   vssa rppd w=8u l=1u
xr117  r117   r118   vssa rppd w=8u l=1u
xr118  r118   r119   vssa rppd w=8u l=1u
xr119  r119   r120   vssa rppd w=8u l=1u
xr120  r120   r121   vssa rppd w=8u l=1u
xr121  r121   r122   vssa rppd w=8u l=1u
xr122  r122   r123   vssa rppd w=8u l=1u
xr123  r123   r124   vssa rppd w=8u l=1u
xr124  r124   r125   vssa rppd w=8u l=1u
xr125  r125   r126   vssa rppd w=8u l=1u
xr126  r126   r127   vssa rppd w=8u l=1u
xr127  r127   vrefp  vssa rppd w=8u l=1u

* centre tap decoupling, 5.4 pF
xcd1 vcm vssa cap_cmim w=30u l=30u
xcd2 vcm vssa cap_cmim w=30u l=30u
xcd3 vcm vssa cap_cmim w=30u l=30u
xcd4 vcm vssa cap_cmim w=30u l=30u

.ends thresholds
