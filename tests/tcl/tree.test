# ==============================================================================
# tree.test : the list of files written outside build/
# ==============================================================================

source [file join [file dirname [info script]] setup.tcl]

# Each case is a small repository of its own under build/test/tree. Git is
# not let past that folder, so the project's own repository is never found.
set top [file join $root build test tree]
file delete -force $top
file mkdir $top
set ::env(GIT_CEILING_DIRECTORIES) $top

proc git_in {folder args} {
    exec -ignorestderr git -C $folder -c user.name=atilay -c user.email=atilay@localhost \
        -c init.defaultBranch=main {*}$args
}

proc repository {name} {
    global top
    set folder [file join $top $name]
    file mkdir [file join $folder build] [file join $folder layout]
    atilay::write_text [file join $folder .gitignore] "build/\n*.log\n"
    atilay::write_text [file join $folder layout build.tcl] "# cell list\n"
    atilay::write_text [file join $folder build run.txt] "built\n"
    git_in $folder init -q
    git_in $folder add .gitignore layout/build.tcl
    git_in $folder commit -q -m base
    return $folder
}

proc tree_of {folder} {
    global root
    return [exec -ignorestderr make -s --no-print-directory \
        -f [file join $root Makefile] -C $folder tree]
}

test tree_clean {output under build/ is not listed} {
    tree_of [repository clean]
} {}

test tree_build_repository {a repository made under build/ is not listed} {
    set folder [repository build_repository]
    git_in [file join $folder build] init -q
    tree_of $folder
} {}

test tree_root_file {a file written into the root is listed} {
    set folder [repository root_file]
    atilay::write_text [file join $folder file3] "++++ a PASSED\n"
    tree_of $folder
} {?? file3}

test tree_nested_file {a file written into a source folder is listed} {
    set folder [repository nested_file]
    atilay::write_text [file join $folder layout cell.mag] "magic\n"
    tree_of $folder
} {?? layout/cell.mag}

test tree_ignored_file {an ignored file outside build/ is listed} {
    set folder [repository ignored_file]
    atilay::write_text [file join $folder run.log] "log\n"
    tree_of $folder
} {!! run.log}

test tree_changed_file {a committed file that a run changed is listed} {
    set folder [repository changed_file]
    atilay::write_text [file join $folder layout build.tcl] "# cell list, changed\n"
    tree_of $folder
} { M layout/build.tcl}

# Git's and make's complaints are kept in the result, out of the transcript.
test tree_not_repository {a folder that git does not know fails} {
    set folder [file join $top plain]
    file mkdir $folder
    set status [catch {
        exec make -s --no-print-directory -f [file join $root Makefile] -C $folder tree 2>@1
    } output]
    list $status [string match "*fatal: not a git repository*" $output]
} {1 1}

cleanupTests
