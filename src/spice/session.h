// ---------------------------------------------------------------------------
// session.h  one libngspice instance in this process
// ---------------------------------------------------------------------------
#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace gadrive::spice {

// any ngspice error, non-convergence or failed measure
class SpiceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Simulator settings that decide run time and accuracy. The session sets
// every option itself; a .spiceinit on disk is never read.
struct Settings {
  std::string behaviour = "spe";       // ngbehavior
  double      reltol    = 1e-4;
  double      abstol    = 1e-10;       // far below the tables' 2 uA floor
  double      gmin      = 1e-12;       // junction conductance, ngspice's default
  double      rshunt    = 0;           // every node to ground when set
  bool        klu       = false;       // Sparse 1.3; see session.cpp
  int         itl1      = 200;         // DC operating point iterations
  int         itl2      = 200;         // DC sweep iterations a point
  int         itl4      = 50;          // transient iterations a step
  std::string optran    = "1 0 0 10n 1u 0";
};

class Session {
 public:
  // Only one session can exist in a process: libngspice is not reentrant.
  Session(const std::string& run_folder, const Settings& settings);
  ~Session();
  Session(const Session&)            = delete;
  Session& operator=(const Session&) = delete;

  // deck text is written to <run_folder>/<name>.sp and loaded
  void load(const std::string& deck_text, const std::string& name = "deck");

  // one control command; fails on any error the command prints
  void command(const std::string& line);

  std::vector<double>               real_vector(const std::string& name) const;
  std::vector<std::complex<double>> complex_vector(const std::string& name) const;

  // drop every plot but the constants
  void destroy_plots();

  // ngspice's Newton iterations on the loaded circuit so far (0 before a
  // load), transient operating points started, and analysis points counted
  // by the caller with count_points
  long iterations();
  long transient_ops() const { return transient_ops_; }
  long points() const { return points_; }
  void count_points(long points) { points_ += points; }

  const std::string& log() const { return log_; }
  const std::string& run_folder() const { return run_folder_; }
  const std::string& deck_path() const { return deck_path_; }

  // Transient steps are held to max_step until the vector has reached
  // level (from below when rising), no earlier than not_before; after that
  // the step may grow to the analysis' own maximum. Cleared by clear_step_limit.
  void set_step_limit(double max_step, double not_before, const std::string& vector, double level,
                      bool rising);
  void clear_step_limit();
  // the time at which the step limit was lifted, or a negative value
  double step_limit_lifted_at() const { return lifted_at_; }

  // Every command fails once its transient has accepted more time points
  // than point_factor times window over step, the run's smallest planned
  // step. A transient operating point counts against the same limit. label
  // names the run (its corner) in the message. In force until cleared;
  // without it only a transient operating point is bounded, by the plan of
  // the optran setting (final time over step).
  static constexpr double point_factor = 20;
  void set_point_limit(double window, double step, const std::string& label);
  void clear_point_limit();
  // accepted time points of the last command, from its transient operating
  // point on
  long accepted_points() const { return accepted_points_; }

  // keep deck and log on disk and throw
  [[noreturn]] void fail(const std::string& message) const;

 private:
  friend struct SessionCallbacks;
  void on_output(const std::string& line);
  void check_errors(const std::string& what);
  void count_accepted(double time, double next_step);

  std::string run_folder_;
  std::string deck_path_;
  std::string log_;
  std::vector<std::string> errors_;
  bool        exited_ = false;
  std::string options_line_;
  std::string optran_;
  std::string behaviour_;
  bool        trace_ = false;   // GADRIVE_TRACE: slow commands to stderr
  bool        loaded_ = false;
  long        transient_ops_ = 0;
  long        points_        = 0;
  std::vector<std::string>* capture_ = nullptr;

  // transient step limit
  bool        limit_active_ = false;
  double      limit_step_   = 0;
  double      limit_after_  = 0;
  std::vector<char> limit_vector_;   // name with its terminator, for ngGet_Vec_Info
  double      limit_level_  = 0;
  bool        limit_rising_ = true;
  double      lifted_at_    = -1;

  // accepted point limit
  struct PointLimit {
    long        points = 0;   // none when 0
    double      window = 0;
    double      step   = 0;
    std::string label;
  };
  PointLimit        point_limit_;
  PointLimit        operating_point_limit_;   // from the optran setting
  long              accepted_points_ = 0;
  bool              in_optran_       = false;
  bool              halted_          = false;
  const PointLimit* halt_limit_      = nullptr;
  double            halt_time_       = 0;
  bool              halt_in_optran_  = false;
  double            halt_step_       = 0;   // the negative step's size
};

// lines of ngspice output that mean a failed run
bool is_error_line(const std::string& line);

}  // namespace gadrive::spice
