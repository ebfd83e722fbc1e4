# Datasheet

<!-- generated results -->
old
<!-- end of results -->
<!-- generated blocks -->
<!-- end of blocks -->
<!-- generated noise -->
<!-- end of noise -->
<!-- generated dtc-gain -->
<!-- end of dtc-gain -->
<!-- generated power -->
<!-- end of power -->
<!-- generated pending -->
<!-- end of pending -->

Text after the tables stays.
