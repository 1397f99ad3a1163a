Mirror ratios across corners
============================

After the first sizing, the write buffer output common mode spread over about 30 mV across the
four corners and both ranges, and the cmfb sink mirror showed a ratio between 6.2 and 7.4
where the widths gave 6. The mirrors joined devices of different finger width and finger count,
and the models treat them as different devices (a 20.4 um, six-finger device carries 12 % more
than six 3.4 um devices at the same bias). Every mirror now uses one unit device per family with
mult for the ratio, and the reference of the top sources is cascoded to the drain voltage of
the top sources. The common mode now stays within 0.899 V to 0.906 V in the operating points of the write buffer at the four corners and both ranges (schematic, runs outside the project that were not kept).
