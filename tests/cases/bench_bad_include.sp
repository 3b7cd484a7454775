* include of a file that is not there
.include /nonexistent/knurl/absent_models.lib
