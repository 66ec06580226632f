* case_comments_only, a netlist of comments and blank lines

* no card follows
   
