# Checks of our extraction of the whole regulator against hand figures
namespace eval ::hakdropsizer::extraction_check {}
