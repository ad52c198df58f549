# Chop measurement without its figures procedure
namespace eval chop {}
