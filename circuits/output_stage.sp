* ------------------------------------------------------------------------------
* output_stage.sp    stage 3, 64-finger common emitter and replica QR3
* ------------------------------------------------------------------------------

.subckt output_stage c3 b3 ref3 gnd

* ------------------------------------------------------------------------------
* Base loading from ref3
* ------------------------------------------------------------------------------
* Eight 54 ohm resistors, one a row, load the base with 6.7 ohm into the
* bypassed ref3 node. This sets the stage gain, keeps mu above 1 with the
* tuned interstage and holds the Miller AM-PM down, and it carries the DC base
* current of the fingers.
xrb1    ref3 b3 gnd rsil w=1u l=6.5u
xrb2    ref3 b3 gnd rsil w=1u l=6.5u
xrb3    ref3 b3 gnd rsil w=1u l=6.5u
xrb4    ref3 b3 gnd rsil w=1u l=6.5u
xrb5    ref3 b3 gnd rsil w=1u l=6.5u
xrb6    ref3 b3 gnd rsil w=1u l=6.5u
xrb7    ref3 b3 gnd rsil w=1u l=6.5u
xrb8    ref3 b3 gnd rsil w=1u l=6.5u

* ------------------------------------------------------------------------------
* Stage 3, 64 emitters at 0.46 mA
* ------------------------------------------------------------------------------
xq1     c3 b3 e1   gnd npn13G2 Nx=1
xq2     c3 b3 e2   gnd npn13G2 Nx=1
xq3     c3 b3 e3   gnd npn13G2 Nx=1
xq4     c3 b3 e4   gnd npn13G2 Nx=1
xq5     c3 b3 e5   gnd npn13G2 Nx=1
xq6     c3 b3 e6   gnd npn13G2 Nx=1
xq7     c3 b3 e7   gnd npn13G2 Nx=1
xq8     c3 b3 e8   gnd npn13G2 Nx=1
xq9     c3 b3 e9   gnd npn13G2 Nx=1
xq10    c3 b3 e10  gnd npn13G2 Nx=1
xq11    c3 b3 e11  gnd npn13G2 Nx=1
xq12    c3 b3 e12  gnd npn13G2 Nx=1
xq13    c3 b3 e13  gnd npn13G2 Nx=1
xq14    c3 b3 e14  gnd npn13G2 Nx=1
xq15    c3 b3 e15  gnd npn13G2 Nx=1
xq16    c3 b3 e16  gnd npn13G2 Nx=1
xq17    c3 b3 e17  gnd npn13G2 Nx=1
xq18    c3 b3 e18  gnd npn13G2 Nx=1
xq19    c3 b3 e19  gnd npn13G2 Nx=1
xq20    c3 b3 e20  gnd npn13G2 Nx=1
xq21    c3 b3 e21  gnd npn13G2 Nx=1
xq22    c3 b3 e22  gnd npn13G2 Nx=1
xq23    c3 b3 e23  gnd npn13G2 Nx=1
xq24    c3 b3 e24  gnd npn13G2 Nx=1
xq25    c3 b3 e25  gnd npn13G2 Nx=1
xq26    c3 b3 e26  gnd npn13G2 Nx=1
xq27    c3 b3 e27  gnd npn13G2 Nx=1
xq28    c3 b3 e28  gnd npn13G2 Nx=1
xq29    c3 b3 e29  gnd npn13G2 Nx=1
xq30    c3 b3 e30  gnd npn13G2 Nx=1
xq31    c3 b3 e31  gnd npn13G2 Nx=1
xq32    c3 b3 e32  gnd npn13G2 Nx=1
xq33    c3 b3 e33  gnd npn13G2 Nx=1
xq34    c3 b3 e34  gnd npn13G2 Nx=1
xq35    c3 b3 e35  gnd npn13G2 Nx=1
xq36    c3 b3 e36  gnd npn13G2 Nx=1
xq37    c3 b3 e37  gnd npn13G2 Nx=1
xq38    c3 b3 e38  gnd npn13G2 Nx=1
xq39    c3 b3 e39  gnd npn13G2 Nx=1
xq40    c3 b3 e40  gnd npn13G2 Nx=1
xq41    c3 b3 e41  gnd npn13G2 Nx=1
xq42    c3 b3 e42  gnd npn13G2 Nx=1
xq43    c3 b3 e43  gnd npn13G2 Nx=1
xq44    c3 b3 e44  gnd npn13G2 Nx=1
xq45    c3 b3 e45  gnd npn13G2 Nx=1
xq46    c3 b3 e46  gnd npn13G2 Nx=1
xq47    c3 b3 e47  gnd npn13G2 Nx=1
xq48    c3 b3 e48  gnd npn13G2 Nx=1
xq49    c3 b3 e49  gnd npn13G2 Nx=1
xq50    c3 b3 e50  gnd npn13G2 Nx=1
xq51    c3 b3 e51  gnd npn13G2 Nx=1
xq52    c3 b3 e52  gnd npn13G2 Nx=1
xq53    c3 b3 e53  gnd npn13G2 Nx=1
xq54    c3 b3 e54  gnd npn13G2 Nx=1
xq55    c3 b3 e55  gnd npn13G2 Nx=1
xq56    c3 b3 e56  gnd npn13G2 Nx=1
xq57    c3 b3 e57  gnd npn13G2 Nx=1
xq58    c3 b3 e58  gnd npn13G2 Nx=1
xq59    c3 b3 e59  gnd npn13G2 Nx=1
xq60    c3 b3 e60  gnd npn13G2 Nx=1
xq61    c3 b3 e61  gnd npn13G2 Nx=1
xq62    c3 b3 e62  gnd npn13G2 Nx=1
xq63    c3 b3 e63  gnd npn13G2 Nx=1
xq64    c3 b3 e64  gnd npn13G2 Nx=1

* 55 ohm ballast drops 25 mV at 0.46 mA. Half of that drop would do for
* thermal balance, but the replica ratio needs the whole of it to relieve the
* 10 % area mismatch of each instance (100 samples, worst 8.3 % at fast_hot).
xre1    e1   gnd gnd rsil w=1u l=6.7u
xre2    e2   gnd gnd rsil w=1u l=6.7u
xre3    e3   gnd gnd rsil w=1u l=6.7u
xre4    e4   gnd gnd rsil w=1u l=6.7u
xre5    e5   gnd gnd rsil w=1u l=6.7u
xre6    e6   gnd gnd rsil w=1u l=6.7u
xre7    e7   gnd gnd rsil w=1u l=6.7u
xre8    e8   gnd gnd rsil w=1u l=6.7u
xre9    e9   gnd gnd rsil w=1u l=6.7u
xre10   e10  gnd gnd rsil w=1u l=6.7u
xre11   e11  gnd gnd rsil w=1u l=6.7u
xre12   e12  gnd gnd rsil w=1u l=6.7u
xre13   e13  gnd gnd rsil w=1u l=6.7u
xre14   e14  gnd gnd rsil w=1u l=6.7u
xre15   e15  gnd gnd rsil w=1u l=6.7u
xre16   e16  gnd gnd rsil w=1u l=6.7u
xre17   e17  gnd gnd rsil w=1u l=6.7u
xre18   e18  gnd gnd rsil w=1u l=6.7u
xre19   e19  gnd gnd rsil w=1u l=6.7u
xre20   e20  gnd gnd rsil w=1u l=6.7u
xre21   e21  gnd gnd rsil w=1u l=6.7u
xre22   e22  gnd gnd rsil w=1u l=6.7u
xre23   e23  gnd gnd rsil w=1u l=6.7u
xre24   e24  gnd gnd rsil w=1u l=6.7u
xre25   e25  gnd gnd rsil w=1u l=6.7u
xre26   e26  gnd gnd rsil w=1u l=6.7u
xre27   e27  gnd gnd rsil w=1u l=6.7u
xre28   e28  gnd gnd rsil w=1u l=6.7u
xre29   e29  gnd gnd rsil w=1u l=6.7u
xre30   e30  gnd gnd rsil w=1u l=6.7u
xre31   e31  gnd gnd rsil w=1u l=6.7u
xre32   e32  gnd gnd rsil w=1u l=6.7u
xre33   e33  gnd gnd rsil w=1u l=6.7u
xre34   e34  gnd gnd rsil w=1u l=6.7u
xre35   e35  gnd gnd rsil w=1u l=6.7u
xre36   e36  gnd gnd rsil w=1u l=6.7u
xre37   e37  gnd gnd rsil w=1u l=6.7u
xre38   e38  gnd gnd rsil w=1u l=6.7u
xre39   e39  gnd gnd rsil w=1u l=6.7u
xre40   e40  gnd gnd rsil w=1u l=6.7u
xre41   e41  gnd gnd rsil w=1u l=6.7u
xre42   e42  gnd gnd rsil w=1u l=6.7u
xre43   e43  gnd gnd rsil w=1u l=6.7u
xre44   e44  gnd gnd rsil w=1u l=6.7u
xre45   e45  gnd gnd rsil w=1u l=6.7u
xre46   e46  gnd gnd rsil w=1u l=6.7u
xre47   e47  gnd gnd rsil w=1u l=6.7u
xre48   e48  gnd gnd rsil w=1u l=6.7u
xre49   e49  gnd gnd rsil w=1u l=6.7u
xre50   e50  gnd gnd rsil w=1u l=6.7u
xre51   e51  gnd gnd rsil w=1u l=6.7u
xre52   e52  gnd gnd rsil w=1u l=6.7u
xre53   e53  gnd gnd rsil w=1u l=6.7u
xre54   e54  gnd gnd rsil w=1u l=6.7u
xre55   e55  gnd gnd rsil w=1u l=6.7u
xre56   e56  gnd gnd rsil w=1u l=6.7u
xre57   e57  gnd gnd rsil w=1u l=6.7u
xre58   e58  gnd gnd rsil w=1u l=6.7u
xre59   e59  gnd gnd rsil w=1u l=6.7u
xre60   e60  gnd gnd rsil w=1u l=6.7u
xre61   e61  gnd gnd rsil w=1u l=6.7u
xre62   e62  gnd gnd rsil w=1u l=6.7u
xre63   e63  gnd gnd rsil w=1u l=6.7u
xre64   e64  gnd gnd rsil w=1u l=6.7u

* ------------------------------------------------------------------------------
* Replica QR3, 8 emitters at the array centre
* ------------------------------------------------------------------------------
xqr1    ref3 ref3 er1 gnd npn13G2 Nx=1
xqr2    ref3 ref3 er2 gnd npn13G2 Nx=1
xqr3    ref3 ref3 er3 gnd npn13G2 Nx=1
xqr4    ref3 ref3 er4 gnd npn13G2 Nx=1
xqr5    ref3 ref3 er5 gnd npn13G2 Nx=1
xqr6    ref3 ref3 er6 gnd npn13G2 Nx=1
xqr7    ref3 ref3 er7 gnd npn13G2 Nx=1
xqr8    ref3 ref3 er8 gnd npn13G2 Nx=1

* The replica sits at one Vbe and runs cooler than the fingers. Its ballast
* is trimmed from 55 ohm to 52 ohm, which centres the ratio between tt and
* fast_hot.
xrr1    er1 gnd gnd rsil w=1u l=6.2u
xrr2    er2 gnd gnd rsil w=1u l=6.2u
xrr3    er3 gnd gnd rsil w=1u l=6.2u
xrr4    er4 gnd gnd rsil w=1u l=6.2u
xrr5    er5 gnd gnd rsil w=1u l=6.2u
xrr6    er6 gnd gnd rsil w=1u l=6.2u
xrr7    er7 gnd gnd rsil w=1u l=6.2u
xrr8    er8 gnd gnd rsil w=1u l=6.2u

.ends output_stage
