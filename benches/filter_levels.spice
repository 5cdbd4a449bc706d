.include spice/bq_sc1.spice
.include spice/bq_sc2.spice
.include spice/bq_int1.spice
.include spice/bq_int2.spice
.include spice/bq_filter.spice
