# page
<!-- characteristics begin -->
old table
<!-- characteristics end -->
tail
