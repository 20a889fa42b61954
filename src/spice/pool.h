// ---------------------------------------------------------------------------
// pool.h  worker processes that each own one ngspice session
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/session.h"

namespace gadrive::spice {

using json = nlohmann::json;

// Runs in the child: the session is open, the handler answers one request.
using Handler = std::function<json(Session&, const json&)>;
using Setup   = std::function<void(Session&)>;

// What a worker spent on one kind of request (the request's "op"), or on
// loading its deck ("load"). Iterations and transient operating points are
// ngspice's own counts; CPU seconds are the worker process's.
struct Cost {
  long   count         = 0;
  long   points        = 0;
  long   iterations    = 0;
  long   transient_ops = 0;
  double cpu_seconds   = 0;

  void add(const Cost& other);
};

Cost   cost_from_json(const json& data);
json   to_json(const Cost& cost);

// A worker is a forked process with its own libngspice, run folder and
// deck. Requests and replies are single JSON lines over a socket pair. The
// process starts with the first request, so an idle worker costs nothing,
// and a stopped worker starts again, loading its deck anew, with the next.
class Worker {
 public:
  Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
         Handler handler);
  ~Worker();
  Worker(const Worker&)            = delete;
  Worker& operator=(const Worker&) = delete;

  void send(const json& request);
  // The reply, or {"error": ...} naming the worker and its deck when the
  // process ended without one; the dead process is reaped.
  json receive();
  json call(const json& request);

  // ends the process and its session; nothing when it is not running
  void stop();

  bool               alive() const { return pid_ > 0; }
  long               starts() const { return starts_; }
  const std::string& name() const { return name_; }
  const std::string& run_folder() const { return run_folder_; }
  // the deck the process loaded, once its first reply is in
  const std::string& deck() const { return deck_; }
  int                fd() const { return socket_; }
  int                pid() const { return pid_; }

  // what this worker spent, by request kind
  const std::map<std::string, Cost>& costs() const { return costs_; }

 private:
  void start();

  std::string                 name_;
  std::string                 run_folder_;
  Settings                    settings_;
  Setup                       setup_;
  Handler                     handler_;
  int                         socket_ = -1;
  int                         pid_    = -1;
  long                        starts_ = 0;
  std::string                 deck_;
  std::string                 pending_;
  std::string                 last_op_;
  std::map<std::string, Cost> costs_;
};

// Fixed-size pool of worker groups. Every worker of a group loads the same
// deck; a request names its group and runs on any idle worker of it. At
// most `jobs` workers are alive at once, so memory is bounded by `jobs`
// loaded decks: a group without a live worker starts one in a free place,
// or in the place of an idle worker whose group has nothing queued, which
// is stopped. The groups with the most queued requests load first, so that
// each deck is loaded as few times as possible.
class Pool {
 public:
  explicit Pool(int jobs) : jobs_(jobs < 1 ? 1 : jobs) {}

  // A group of `workers` processes. The first runs in run_folder, the others
  // in run_folder-2, run_folder-3 and so on. Returns the group's index.
  size_t add(std::string name, std::string run_folder, Settings settings, Setup setup,
             Handler handler, int workers = 1);
  size_t size() const { return groups_.size(); }
  int    jobs() const { return jobs_; }

  // requests as (group index, request); replies in the same order. A reply
  // with "error" fails the whole batch after every reply is in, naming the
  // worker and its deck.
  std::vector<json> run(const std::vector<std::pair<size_t, json>>& requests);

  // The same, but a failed request's reply keeps its "error", naming the
  // worker and its deck, and the batch does not fail, so that the caller
  // can name the request.
  std::vector<json> run_keeping_errors(const std::vector<std::pair<size_t, json>>& requests);

  // every worker's costs: [{worker, group, op, count, points, ...}]
  json cost_report() const;

  // Deck loads (worker starts) of every group so far, and the most memory
  // the pool held at once: this process's peak resident set and those of
  // the live workers, summed, sampled whenever a reply comes in. Each
  // worker's own peak counts, so the sum bounds the true peak from above.
  long total_starts() const;
  json starts_by_group() const;
  long peak_resident_kb() const { return peak_resident_kb_; }

 private:
  struct Group {
    std::string                          name;
    std::vector<std::unique_ptr<Worker>> workers;
  };
  void sample_memory();

  int                jobs_;
  std::vector<Group> groups_;
  long               peak_resident_kb_ = 0;
};

// a process's peak resident set (VmHWM), kB; 0 when it cannot be read
long resident_peak_kb(int pid);

// workers a group gets when `jobs` are shared by `groups` groups
int workers_per_group(int jobs, size_t groups);

// the core count, or GADRIVE_JOBS when set
int default_jobs();

}  // namespace gadrive::spice
